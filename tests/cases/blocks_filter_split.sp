* Filter written across continuation lines, with C1 split from its resistor by a second node name
.subckt filter vctrl vc_preset
+ vdd vss
Rzero vctrl
+ zero {12k*res_scale}
C1 zero vss {40p*cap_scale} $ the integrating capacitor
C2 vctrl vss {1.5p*cap_scale}
Ctap tap vss {0.2p*cap_scale}
Rtap_top vdd tap {60k*res_scale}
Rtap_bottom
+ tap vss {40k*res_scale}
Cw_zero zero vss {0.15f*wire_scale}
.ends filter
