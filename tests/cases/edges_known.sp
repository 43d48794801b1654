ISLET test: three rising edges, a glitch below 70 % and a falling edge
* ------------------------------------------------------------------------------
* edges_known.sp : known answer for edges.ctl
* ------------------------------------------------------------------------------
* Rising edges at 20, 60 and 100 ns, a glitch to 60 % at 140 ns, and a
* rise at 171 ns after the window has closed at 165 ns. Expected: 3 edges.

vavdd avdd 0 1.2
vagnd agnd 0 0
vhit  hit 0 pwl(0 0 20n 0 21n 1.2 40n 1.2 41n 0 60n 0 61n 1.2 80n 1.2 81n 0
+ 100n 0 101n 1.2 120n 1.2 121n 0 140n 0 141n 0.72 150n 0.72 151n 0
+ 170n 0 171n 1.2 180n 1.2 181n 0)
rhit  hit 0 1meg

.control
tran 0.5n 200n
set edge_from = 10n
set edge_to = 165n
.include ../../bench/lib/edges.ctl
echo "edge_count = $edge_count"
echo "edge_valid = $edge_valid"
.endc
.end
