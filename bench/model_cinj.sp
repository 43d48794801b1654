ISLET model Cinj: the drawn injection capacitor at the corner's capacitance
* ------------------------------------------------------------------------------
* model_cinj.sp : cap_cmim of islet_inject's drawn size, alone
* ------------------------------------------------------------------------------
* Run by model.py. The size is the drawn one (1.2 um by 1.2 um), typed here
* and not read from the netlist, so that a wrong drawing cannot move it.

.include $SIGNOFF_HEADER

xcinj   top 0 cap_cmim w=1.2u l=1.2u
vdrive  top 0 dc 0.45 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_inj = -imag(i(vdrive))/(2*pi*frequency)
echo "c_inj = $&c_inj"
.endc
.end
