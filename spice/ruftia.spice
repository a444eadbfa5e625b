.subckt ruftia in out tbus iref pd oe te inj step vddd vdda vssa
xbias iref vb_p vb_pc vb_n vdda vssa ruftia_bias
xchannel in out tbus fo fo vb_p vb_pc vb_n pd oe te inj step vddd vdda vssa ruftia_channel
.ends
