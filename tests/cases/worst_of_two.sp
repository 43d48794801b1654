ISLET test: the worst of two headroom figures, in both orders
* ------------------------------------------------------------------------------
* worst_of_two.sp : the min(vector, $variable) form that loop.sp uses
* ------------------------------------------------------------------------------
* loop.sp keeps the nominal figure in a variable and takes the least of it
* and the shifted one. 0.2 against 0.3 must give 0.2 whichever side holds it.

r1 a 0 1k
v1 a 0 1

.control
op
set held = 0.3
let fresh = 0.2
let first_order = min(fresh, $held)
set held = 0.2
let fresh = 0.3
let second_order = min(fresh, $held)
echo "first_order = $&first_order"
echo "second_order = $&second_order"
.endc
.end
