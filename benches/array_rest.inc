* The array's rest levels at tt from an operating point of array_ac, given to ngspice as a
* starting guess for the operating point. Without them gmin and source stepping both fail at
* ss_cold and ngspice falls back on a transient start, which took 8 minutes on one host and
* over 30 on another; with them dynamic gmin stepping ends in seconds at every corner. The
* guess is released once the solve starts, so it does not set the result.
.nodeset v(xarray.vb_p)=2.37 v(xarray.vb_pc)=1.93 v(xarray.vb_n)=1.01
.nodeset v(in0)=0.817 v(out0)=0.813 v(xarray.fo0)=0.817
.nodeset v(in1)=0.817 v(out1)=0.813 v(xarray.fo1)=0.817
.nodeset v(in2)=0.817 v(out2)=0.813 v(xarray.fo2)=0.817
.nodeset v(in3)=0.817 v(out3)=0.813 v(xarray.fo3)=0.817
.nodeset v(in4)=0.817 v(out4)=0.813 v(xarray.fo4)=0.817
.nodeset v(in5)=0.817 v(out5)=0.813 v(xarray.fo5)=0.817
.nodeset v(in6)=0.817 v(out6)=0.813 v(xarray.fo6)=0.817
.nodeset v(in7)=0.817 v(out7)=0.813 v(xarray.fo7)=0.817
