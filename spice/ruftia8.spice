* the array and its controller, joined by the 40 control lines; the controller's ground is vssd,
* apart from the array's vssa
.subckt ruftia8 in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 tbus iref clk rst_n sdi sen sdo vddd vssd vdda vssa
xarray in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 tbus iref
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 oe0 oe1 oe2 oe3 oe4 oe5 oe6 oe7 te0 te1 te2 te3 te4 te5 te6 te7
+ inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 step0 step1 step2 step3 step4 step5 step6 step7 vddd vdda vssa ruftia_array
* the routed netlist's port order, most significant bit first
xctrl clk rst_n sdi sdo sen inj7 inj6 inj5 inj4 inj3 inj2 inj1 inj0 oe7 oe6 oe5 oe4 oe3 oe2 oe1 oe0
+ pd7 pd6 pd5 pd4 pd3 pd2 pd1 pd0 step7 step6 step5 step4 step3 step2 step1 step0 te7 te6 te5 te4 te3 te2 te1 te0 vddd vssd ruftia_ctrl
.ends
