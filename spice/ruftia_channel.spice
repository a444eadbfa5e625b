* fo and fb stay separate pins, joined one level up, so that the loop can be broken between
* them on the drawn channel too
* the power-down line is inverted at vddd ahead of its shifter, so that the
* shifter's safe state (y low while vddd is absent) asserts power-down
.subckt ruftia_channel in out tbus fo fb vb_p vb_pc vb_n pd oe te inj step vddd vdda vssa
xfilter vb_p vb_pc vb_n local_p local_pc local_n vdda vssa ruftia_filter
xcore in fo fb local_p local_pc local_n pd_h pd_hb vdda vssa ruftia_core
xinject in inj_h inj_hb step_h vdda vssa ruftia_inject
xclamp in pd_h vb_p vdda vssa ruftia_clamp
xoutsw fo out tbus oe_h oe_hb te_h te_hb vdda vssa ruftia_outsw

* level shifters
xpdinv pd_l pd vddd vssa sg13g2_inv_1
xlspd pd_l pd_hb pd_h vddd vdda vssa ruftia_level
xlsoe oe oe_h oe_hb vddd vdda vssa ruftia_level
xlste te te_h te_hb vddd vdda vssa ruftia_level
xlsinj inj inj_h inj_hb vddd vdda vssa ruftia_level
xlsstep step step_h step_hb vddd vdda vssa ruftia_level
.ends
