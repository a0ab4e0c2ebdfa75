* The reference moves late by the step on the first rising edge after the logic has tracked for
* step_1 cycles, back on the first after step_2, late again after step_3, and so on to step_8:
* eight steps of alternating sign, whose settling the loop bench averages, because one step of
* about the limit cycle's size settles in a time that follows the phase at which it lands. The
* held and moved sources keep their own breakpoints, and the selector turns over in the middle
* of the high phase, where both are high.
btracking 0 tracking i=0.5*(1 + tanh((v(state2) - {vdd/2})/0.05))
+ *0.5*(1 - tanh((v(state1) - {vdd/2})/0.05))*0.5*(1 - tanh((v(state0) - {vdd/2})/0.05))
ctracking tracking 0 {period}
rtracking tracking 0 1e12
bselect step_select 0 v=0.5*(tanh((v(tracking) - {step_1 - 0.75})/0.02)
+ - tanh((v(tracking) - {step_2 - 0.75})/0.02) + tanh((v(tracking) - {step_3 - 0.75})/0.02)
+ - tanh((v(tracking) - {step_4 - 0.75})/0.02) + tanh((v(tracking) - {step_5 - 0.75})/0.02)
+ - tanh((v(tracking) - {step_6 - 0.75})/0.02) + tanh((v(tracking) - {step_7 - 0.75})/0.02)
+ - tanh((v(tracking) - {step_8 - 0.75})/0.02))
bref ref_source 0 v=v(ref_held) + v(step_select)*(v(ref_moved) - v(ref_held))
