* Loop filter

.subckt filter vctrl vc_preset vdd vss

* Build the filter network
Rzero vctrl zero {8.45k*res_scale} $ with Ip 10 uA centres the bandwidth near 4 MHz
C1 zero vss {56.2p*cap_scale} $ R C1 of 475 ns, zero at 335 kHz
C2 vctrl vss {1.2p*cap_scale} $ third pole near 16 MHz, about four times the bandwidth

* Divide the supply for preset
* Ctap keeps the tap from being a bare 0.15 fF node between the two gates. Without it a transient can
* stop on a time step too small at the vc_preset edge.
Rtap_top vdd tap {50k*res_scale} $ 9.2 uA at ff, under the 10 uA limit
Rtap_bottom tap vss {50k*res_scale}
Ctap tap vss {0.2p*cap_scale}

* Invert vc_preset
Npreset_p preset_b vc_preset vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ drives only two gates
Npreset_n preset_b vc_preset vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ as above

* Join vctrl to the tap
Npass_vctrl_n vctrl vc_preset tap vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ on-resistance small against the 25 kOhm tap
Npass_vctrl_p vctrl preset_b tap vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as above

* Join C1 to the tap
* C1 gets its own gate so that it does not charge through Rzero, which would add 0.48 us to the preset
* time constant.
Npass_zero_n zero vc_preset tap vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as the vctrl gate
Npass_zero_p zero preset_b tap vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as the vctrl gate

* Add wire loads
Cw_zero zero vss {0.15f*wire_scale}
Cw_tap tap vss {0.15f*wire_scale}
Cw_preset_b preset_b vss {0.15f*wire_scale}

.ends filter
