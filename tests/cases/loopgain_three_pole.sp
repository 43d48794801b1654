ISLET test: Tian probe on a three-pole loop that is unstable
* ------------------------------------------------------------------------------
* loopgain_three_pole.sp : a lag past 180 deg above unity gain
* ------------------------------------------------------------------------------
* T(s) = 1000/(1 + s/w1)^3 with three poles at 1 kHz. |T| = 1 at 9.95 kHz,
* where the lag is 252.8 deg, so loopgain.ctl must give 180 - 252.8 =
* -72.8 deg (computed in tests/run_tests.py).

.subckt twopole drive load
rin   load 0 1meg
einv  n1 0 load 0 -1
r1    n1 n2 1k
c1    n2 0 159.155n
ebuf  n3 0 n2 0 1
r2    n3 n4 1k
c2    n4 0 159.155n
ebuf2 n6 0 n4 0 1
r3    n6 n7 1k
c3    n7 0 159.155n
egain n5 0 n7 0 1000
rout  n5 drive 1
.ends

xv    vdrive vload twopole
vinjv vload vdrive dc 0 ac 1
xi    idrive iload twopole
vinji iload idrive dc 0
iinji 0 idrive dc 0 ac 1

.control
ac dec 100 1 100meg
.include ../../bench/lib/loopgain.ctl
echo "loop_margin = $loop_margin"
echo "loop_dc = $loop_dc"
.endc
.end
