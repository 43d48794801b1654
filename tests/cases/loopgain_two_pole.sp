ISLET test: Tian probe on a two-pole loop of known margin
* ------------------------------------------------------------------------------
* loopgain_two_pole.sp : known answer for loopgain.ctl
* ------------------------------------------------------------------------------
* T(s) = 1000/((1 + s/w1)(1 + s/w2)) with poles at 1 kHz and 1 MHz, driven
* through 1 ohm into 1 Mohm. |T| = 1 at 786 kHz, where the lag is 128.1 deg,
* so the margin is 51.9 deg (computed in tests/run_tests.py).

.subckt twopole drive load
rin   load 0 1meg
einv  n1 0 load 0 -1
r1    n1 n2 1k
c1    n2 0 159.155n
ebuf  n3 0 n2 0 1
r2    n3 n4 1k
c2    n4 0 159.155p
egain n5 0 n4 0 1000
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
