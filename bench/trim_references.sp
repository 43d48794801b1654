ISLET trim references: VREF and VTH for a 1000 e threshold without mismatch
* ------------------------------------------------------------------------------
* trim_references.sp : bench VREF and the 1000 e VTH, nominal
* ------------------------------------------------------------------------------
* Run by trim.py and model.py with the kit's nominal libraries in place of
* the sample's mismatch libraries, so that every sample gets the same VREF
* and VTH.

.include $SIGNOFF_DIR/nominal_header.spice
.include $SIGNOFF_NETLIST

.param ileak=10n qhit=0 thit=60n dvth=0.03 code=8
.param ikrum=10n itdac=24n dsh=0 injon=0 tinj=1 vcal=0.2
.param ripple=0 tripple=1 sensor_ac=0
.include channel.spice
.options method=gear reltol=1e-4
.save v(hit) v(avdd) v(agnd) v(xdut.out) v(vref)

.control
set num_threads=1

.include lib/solver.ctl

set trial_step = "0.5n 320n 0 1n"
set edge_from = 50n
set edge_to = 320n

* baseline and VREF
tran 0.5n 55n 0 1n
let outv = v(xdut.out) - v(vref)
let base = outv[length(outv)-1]
let vref_now = v(vref)
let vref_end = vref_now[length(vref_now)-1]
set base_v = "$&base"
set vref_v = "$&vref_end"
destroy $curplot

* VTH for 1000 e at code 8, upward from the baseline as in the hits bench
alterparam qhit = 1000
let lo = $base_v + 4e-3
let hi = $base_v + 41e-3
set bis_lo = "$&lo"
set bis_hi = "$&hi"
set bis_param = dvth
set bis_steps = 8
.include lib/bisect.ctl

if $bis_ok = 1
  echo "vref_v = $vref_v"
  echo "dvth_v = $bis_value"
else
  echo "no threshold: the window does not bracket the 1000 e trip point"
end
.endc
.end
