* fo and fb stay separate pins so that the loop can be broken between them
.subckt ruftia_core in fo fb vb_p vb_pc vb_n pd pd_b vdda vssa
xamp in v2 vb_p vb_pc pd vdda vssa ruftia_amp
xfollower v2 fo vb_n pd_b vdda vssa ruftia_follower
xfeedback in fb vssa ruftia_feedback
.ends
