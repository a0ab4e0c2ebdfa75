* The reference moves by the step on the first rising edge after the logic has tracked for
* step_cycles. The held and moved sources keep their own breakpoints, and the selector turns
* over in the middle of the high phase, where both are high.
btracking 0 tracking i=0.5*(1 + tanh((v(state2) - {vdd/2})/0.05))
+ *0.5*(1 - tanh((v(state1) - {vdd/2})/0.05))*0.5*(1 - tanh((v(state0) - {vdd/2})/0.05))
ctracking tracking 0 {period}
rtracking tracking 0 1e12
bselect step_select 0 v=0.5*(1 + tanh((v(tracking) - {step_cycles - 0.75})/0.02))
bref ref_source 0 v=v(ref_held) + v(step_select)*(v(ref_moved) - v(ref_held))
