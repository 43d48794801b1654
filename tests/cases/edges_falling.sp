ISLET test: a window that holds only a falling edge
* ------------------------------------------------------------------------------
* edges_falling.sp : edges.ctl counts rising edges alone
* ------------------------------------------------------------------------------
* hit rises at 20 ns, before the window, and falls at 60 ns inside it; on
* AVDD at 1.0 V and AGND at 0.2 V the 0.9 V level is 87 % of the rails.
* Expected: edge_count = 0 with edge_valid = 0, since hit is high at the
* opening; a second case below starts the window low and sees one rise
* at 100 ns to 0.9 V, so edge_count = 1.

vavdd avdd 0 1.0
vagnd agnd 0 0.2
vhit  hit 0 pwl(0 0.2 20n 0.2 21n 0.9 60n 0.9 61n 0.2 100n 0.2 101n 0.9 120n 0.9)
rhit  hit 0 1meg

.control
tran 0.5n 130n
set edge_from = 30n
set edge_to = 90n
.include ../../bench/lib/edges.ctl
echo "first_count = $edge_count"
echo "first_valid = $edge_valid"
set edge_from = 70n
set edge_to = 130n
.include ../../bench/lib/edges.ctl
echo "second_count = $edge_count"
echo "second_valid = $edge_valid"
.endc
.end
