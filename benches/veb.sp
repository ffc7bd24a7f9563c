* One pnp_05v5_W3p40L3p40 at 4 uA: the V_EB that centres code 0

.param vdd=3.3
vsupply supply 0 {vdd}
rbias supply emitter_feed 1
ibias emitter_feed emitter 4u
xq VSS_node VSS_node emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
vground VSS_node 0 0

.control
op
let veb_v = v(emitter)
echo "veb_v = $&veb_v"
.endc
.end
