* ----------------------------------------------------------------------------
* leakage.sp  summing node junction leakage against the simulator shunt
* ----------------------------------------------------------------------------

* The reset switch as drawn in the integrator, drain on the summing node at VREF. Its source
* sits at the same level, so no channel current flows and the drain current is the junction's
* plus whatever the simulator's shunt takes from the node. The reset dummy only adds junction,
* so the switch alone is the smaller reference.
vsum   SUM   0 0.8
vout   OUT   0 0.8
vgate  GATE  0 0
xreset SUM GATE OUT 0 sg13_hv_nmos w=2u l=0.45u ng=1    ; as the reset switch

* The same switch with the output at the top of its range
vhigh  HIGH  0 2.52
vopen  OPEN  0 0.8
xopen  OPEN GATE HIGH 0 sg13_hv_nmos w=2u l=0.45u ng=1  ; as the reset switch

* A node at VREF with nothing on it, so its current is the shunt's alone
vbare  BARE  0 0.8

.control
set num_threads=1
op

* ----------------------------------------------------------------------------
* Currents out of each node at VREF, in fA
* ----------------------------------------------------------------------------

let shunt    = -1e15 * i(vbare)
let junction = -1e15 * i(vsum) - shunt
let open     = -1e15 * i(vopen) - shunt
echo "shunt_leakage_fa = $&shunt"
echo "junction_leakage_fa = $&junction"
echo "open_switch_leakage_fa = $&open"

* A junction that does not leak out of the node leaves no reference for the shunt.
if junction <= 0
  echo "error: the junction current is not out of the summing node"
  quit 1
end

* The summing node takes the shunt's current from itself and from the line behind it.
let ratio = 2 * shunt / junction
echo "shunt_to_junction = $&ratio"
.endc
.end
