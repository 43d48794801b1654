ISLET test: hit already high when the window opens
* ------------------------------------------------------------------------------
* edges_high_start.sp : edges.ctl must not give a count
* ------------------------------------------------------------------------------
* hit is high from 0 to 30 ns and rises again at 60 ns; the window opens at
* 10 ns. Expected: edge_valid = 0.

vavdd avdd 0 1.2
vagnd agnd 0 0
vhit  hit 0 pwl(0 1.2 30n 1.2 31n 0 60n 0 61n 1.2 80n 1.2 81n 0)
rhit  hit 0 1meg

.control
tran 0.5n 100n
set edge_from = 10n
set edge_to = 100n
.include ../../bench/lib/edges.ctl
echo "edge_count = $edge_count"
echo "edge_valid = $edge_valid"
.endc
.end
