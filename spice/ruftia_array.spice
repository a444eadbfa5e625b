* eight channels under one bias generator; each channel filters the bias lines again where they enter
* and joins its own fb to fo
.subckt ruftia_array in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 tbus iref
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 oe0 oe1 oe2 oe3 oe4 oe5 oe6 oe7 te0 te1 te2 te3 te4 te5 te6 te7
+ inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 step0 step1 step2 step3 step4 step5 step6 step7 vddd vdda vssa
xbias iref vb_p vb_pc vb_n vdda vssa ruftia_bias
xchannel0 in0 out0 tbus fo0 fo0 vb_p vb_pc vb_n pd0 oe0 te0 inj0 step0 vddd vdda vssa ruftia_channel
xchannel1 in1 out1 tbus fo1 fo1 vb_p vb_pc vb_n pd1 oe1 te1 inj1 step1 vddd vdda vssa ruftia_channel
xchannel2 in2 out2 tbus fo2 fo2 vb_p vb_pc vb_n pd2 oe2 te2 inj2 step2 vddd vdda vssa ruftia_channel
xchannel3 in3 out3 tbus fo3 fo3 vb_p vb_pc vb_n pd3 oe3 te3 inj3 step3 vddd vdda vssa ruftia_channel
xchannel4 in4 out4 tbus fo4 fo4 vb_p vb_pc vb_n pd4 oe4 te4 inj4 step4 vddd vdda vssa ruftia_channel
xchannel5 in5 out5 tbus fo5 fo5 vb_p vb_pc vb_n pd5 oe5 te5 inj5 step5 vddd vdda vssa ruftia_channel
xchannel6 in6 out6 tbus fo6 fo6 vb_p vb_pc vb_n pd6 oe6 te6 inj6 step6 vddd vdda vssa ruftia_channel
xchannel7 in7 out7 tbus fo7 fo7 vb_p vb_pc vb_n pd7 oe7 te7 inj7 step7 vddd vdda vssa ruftia_channel
.ends
