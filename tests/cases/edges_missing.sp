ISLET test: a plot without the hit vector
* ------------------------------------------------------------------------------
* edges_missing.sp : edges.ctl on a circuit with no node hit
* ------------------------------------------------------------------------------
* The node is named out, so v(hit) does not exist. ngspice must report an
* error, and no count may be taken from it.

vavdd avdd 0 1.2
vagnd agnd 0 0
vout  out 0 pwl(0 0 20n 0 21n 1.2)
rout  out 0 1meg

.control
tran 0.5n 50n
set edge_from = 10n
set edge_to = 50n
.include ../../bench/lib/edges.ctl
echo "edge_count = $edge_count"
echo "edge_valid = $edge_valid"
.endc
.end
