* Ring oscillator

.subckt ring vctrl band0 band1 band2 band3 ring_en ib_ring ph1 ph2 ph3 vdd vss

* Invert the enable
Nenable_n ring_en_b ring_en vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ drives four gates
Nenable_p ring_en_b ring_en vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ drives four gates

* Take the bias current
* The copy devices have long gates and tens of fins, at the current density of the 40 nm fixed legs, because
* their threshold mismatch is multiplied into every leg. Single-fin devices gave 9 % to 15 % current sigma each.
Nbias_switch bias_in ring_en ib_ring vss nmos_slvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=7.04e-07 pdej=7.04e-07 $ about 8 mV at 10 uA
Nbias_pdiode bias_in bias_in vdd vdd pmos_slvt l=2u nfin=36 asej=4.32e-14 adej=4.32e-14 psej=3.168e-06 pdej=3.168e-06 $ same density as the fixed legs, 1.0 % to 2.4 % current sigma on them, leaves the bias output 0.21 V at ss

* Copy the bias to the NMOS side
Nbias_mirror vbn_in bias_in vdd vdd pmos_slvt l=2u nfin=72 asej=8.64e-14 adej=8.64e-14 psej=6.336e-06 pdej=6.336e-06 $ 20 uA, twice the diode, so the NMOS diode gets twice the fins
Nbias_ndiode vbn_in vbn_in vss vss nmos_lvt l=2u nfin=64 asej=7.68e-14 adej=7.68e-14 psej=5.632e-06 pdej=5.632e-06 $ same density as the fixed legs, 1.4 % to 3.3 % current sigma on them with the copy

* Filter both leg biases
* Each low-pass follows the last device that makes its bias, so the copy devices' noise is filtered with the
* bias output's. The corner is 30 kHz, and 47 kHz with both passives at 0.8. The resistors' own thermal noise
* above the corner falls with the square of C, and at 2.2 pF it set the ring's phase noise at 1 MHz at ff.
Rbias_filter bias_in vbp {1.2meg*res_scale}
Cbias_filter vbp vdd {4.4p*cap_scale}
Rbias_nfilter vbn_in vbn {1.2meg*res_scale}
Cbias_nfilter vbn vss {4.4p*cap_scale}

* Turn the legs off when disabled
* The pull-offs act on the diode nodes, and the bypass gates below, closed while ring_en is low, carry them to
* vbp and vbn. On the filtered nodes their leakage through 1.2 MOhm moved vbp by 8 mV at 125 C.
Nbias_pulloff bias_in ring_en vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ pulls the PMOS legs' gate to vdd
Nbias_npulloff vbn_in ring_en_b vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ pulls the NMOS legs' gate to vss

* Charge the filters at enable
* The filters start from the rails, and at their 7.6 us time constant at ss the legs would still be far
* short 16 us after enable. Transmission gates across both resistors are closed while ring_en is low, and
* after it rises their gates follow two 2 us RC timers, so the capacitors follow the diodes until the gates
* open, at zero voltage, 0.5 to 1 time constant later. 16 us after enable vbp and vbn are within 0.06 mV of
* their final levels at tt, ss and ff.
Rstart ring_en start {2meg*res_scale}
Cstart start vss {1p*cap_scale}
Rstart_b ring_en_b start_b {2meg*res_scale}
Cstart_b start_b vdd {1p*cap_scale}
Nstart_reset start ring_en_b vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ empties the timer while disabled
Nstart_b_reset start_b ring_en vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as above
Nbypass_pn bias_in start_b vbp vss nmos_slvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-07 pdej=3.52e-07 $ conducts at the running level of vbp, 4 fins charge 4.4 pF before the timer opens it
Nbypass_pp bias_in start vbp vdd pmos_slvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-07 pdej=3.52e-07 $ passes vdd while disabled
Nbypass_nn vbn_in start_b vbn vss nmos_slvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-07 pdej=3.52e-07 $ passes vss while disabled
Nbypass_np vbn_in start vbn vdd pmos_slvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-07 pdej=3.52e-07 $ conducts at the running level of vbn

* Convert vctrl to a current
* A replica biased at the window bottom (0.3*vdd) is subtracted at vcp. The tuning current is then about
* 0.8*(vctrl - 0.3*vdd)/2k with the two gate-source voltages cancelled, so it has almost no temperature
* term and follows 1/res_scale like the fixed legs. Below the window bottom it is zero.
Ntune_input vcp vctrl tune_source vss nmos_slvt l=40n nfin=640 asej=7.68e-13 adej=7.68e-13 psej=5.632e-05 pdej=5.632e-05 $ weak inversion for a large gm*R, 15 fF on vctrl
Rtune_input tune_source tune_return {2k*res_scale}
* The window divider's thermal noise reaches the legs unfiltered, as a control voltage would. At 700k and
* 300k it set most of the ring's phase noise above 1 MHz, so the divider draws 70 uA instead.
Rwindow_top vdd window_low {7k*res_scale} $ 2.1 kOhm at window_low, 10 dB less phase noise than at 700k
Rwindow_bottom window_low tune_return {3k*res_scale}
Ntune_replica replica window_low replica_source vss nmos_slvt l=40n nfin=640 asej=7.68e-13 adej=7.68e-13 psej=5.632e-05 pdej=5.632e-05 $ matches the input device
Rtune_replica replica_source tune_return {2k*res_scale}
Ntune_switch tune_return ring_en vss vss nmos_slvt l=20n nfin=128 asej=1.536e-13 adej=1.536e-13 psej=1.126e-05 pdej=1.126e-05 $ common to both sides, a few mV
Nreplica_diode replica replica vdd vdd pmos_slvt l=40n nfin=60 asej=7.2e-14 adej=7.2e-14 psej=5.28e-06 pdej=5.28e-06 $ slvt keeps vcp high enough for the input device
Nreplica_mirror vcp replica vdd vdd pmos_slvt l=40n nfin=60 asej=7.2e-14 adej=7.2e-14 psej=5.28e-06 pdej=5.28e-06 $ returns the replica current to vcp

* Mirror the tuning current to the legs
Ntune_pdiode vcp vcp vdd vdd pmos_slvt l=40n nfin=30 asej=3.6e-14 adej=3.6e-14 psej=2.64e-06 pdej=2.64e-06 $ 115 uA at the window top at tt, same density as the tuning legs
Ntune_mirror vcn vcp vdd vdd pmos_slvt l=40n nfin=30 asej=3.6e-14 adej=3.6e-14 psej=2.64e-06 pdej=2.64e-06 $ 1:1
Ntune_ndiode vcn vcn vss vss nmos_lvt l=40n nfin=30 asej=3.6e-14 adej=3.6e-14 psej=2.64e-06 pdej=2.64e-06 $ 1:1
Ntune_pulloff vcp ring_en vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ holds the tuning legs off when disabled
Ntune_npulloff vcn ring_en_b vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as above

* Build stage 1
Nfixed_p1 sp1 vbp vdd vdd pmos_slvt l=40n nfin=47 asej=5.64e-14 adej=5.64e-14 psej=4.136e-06 pdej=4.136e-06 $ 47 times the bias, about 85 % of the stage current
Ntune_p1 sp1 vcp vdd vdd pmos_slvt l=40n nfin=43 asej=5.16e-14 adej=5.16e-14 psej=3.784e-06 pdej=3.784e-06 $ 43/30 of the tuning current
Ninv_p1 ph1 ph3 sp1 vdd pmos_rvt l=20n nfin=96 asej=1.152e-13 adej=1.152e-13 psej=8.448e-06 pdej=8.448e-06 $ strong enough that the legs set the current at every corner
Ninv_n1 ph1 ph3 sn1 vss nmos_rvt l=20n nfin=96 asej=1.152e-13 adej=1.152e-13 psej=8.448e-06 pdej=8.448e-06 $ as above
Nfixed_n1 sn1 vbn vss vss nmos_lvt l=40n nfin=47 asej=5.64e-14 adej=5.64e-14 psej=4.136e-06 pdej=4.136e-06 $ 47 times the bias
Ntune_n1 sn1 vcn vss vss nmos_lvt l=40n nfin=43 asej=5.16e-14 adej=5.16e-14 psej=3.784e-06 pdej=3.784e-06 $ 43/30 of the tuning current
Ncap_n1 vss ph1 vss vss nmos_slvt l=100n nfin=24 asej=2.88e-14 adej=2.88e-14 psej=2.112e-06 pdej=2.112e-06 $ fixed load, its oxide tracks the bias current over process
Ncap_p1 vdd ph1 vdd vdd pmos_slvt l=100n nfin=24 asej=2.88e-14 adej=2.88e-14 psej=2.112e-06 pdej=2.112e-06 $ as above
Nband0_1 band0 ph1 band0 vss nmos_slvt l=200n nfin=11 asej=1.32e-14 adej=1.32e-14 psej=9.68e-07 pdej=9.68e-07 $ unit band capacitor, off when band0 is high
Nband1_1 band1 ph1 band1 vss nmos_slvt l=200n nfin=22 asej=2.64e-14 adej=2.64e-14 psej=1.936e-06 pdej=1.936e-06 $ 2 units
Nband2_1 band2 ph1 band2 vss nmos_slvt l=200n nfin=44 asej=5.28e-14 adej=5.28e-14 psej=3.872e-06 pdej=3.872e-06 $ 4 units
Nband3_1 band3 ph1 band3 vss nmos_slvt l=200n nfin=88 asej=1.056e-13 adej=1.056e-13 psej=7.744e-06 pdej=7.744e-06 $ 8 units
Nhold1 ph1 ring_en vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ holds the stopped state

* Build stage 2
Nfixed_p2 sp2 vbp vdd vdd pmos_slvt l=40n nfin=47 asej=5.64e-14 adej=5.64e-14 psej=4.136e-06 pdej=4.136e-06 $ 47 times the bias, about 85 % of the stage current
Ntune_p2 sp2 vcp vdd vdd pmos_slvt l=40n nfin=43 asej=5.16e-14 adej=5.16e-14 psej=3.784e-06 pdej=3.784e-06 $ 43/30 of the tuning current
Ninv_p2 ph2 ph1 sp2 vdd pmos_rvt l=20n nfin=96 asej=1.152e-13 adej=1.152e-13 psej=8.448e-06 pdej=8.448e-06 $ strong enough that the legs set the current at every corner
Ninv_n2 ph2 ph1 sn2 vss nmos_rvt l=20n nfin=96 asej=1.152e-13 adej=1.152e-13 psej=8.448e-06 pdej=8.448e-06 $ as above
Nfixed_n2 sn2 vbn vss vss nmos_lvt l=40n nfin=47 asej=5.64e-14 adej=5.64e-14 psej=4.136e-06 pdej=4.136e-06 $ 47 times the bias
Ntune_n2 sn2 vcn vss vss nmos_lvt l=40n nfin=43 asej=5.16e-14 adej=5.16e-14 psej=3.784e-06 pdej=3.784e-06 $ 43/30 of the tuning current
Ncap_n2 vss ph2 vss vss nmos_slvt l=100n nfin=24 asej=2.88e-14 adej=2.88e-14 psej=2.112e-06 pdej=2.112e-06 $ fixed load, its oxide tracks the bias current over process
Ncap_p2 vdd ph2 vdd vdd pmos_slvt l=100n nfin=24 asej=2.88e-14 adej=2.88e-14 psej=2.112e-06 pdej=2.112e-06 $ as above
Nband0_2 band0 ph2 band0 vss nmos_slvt l=200n nfin=11 asej=1.32e-14 adej=1.32e-14 psej=9.68e-07 pdej=9.68e-07 $ unit band capacitor, off when band0 is high
Nband1_2 band1 ph2 band1 vss nmos_slvt l=200n nfin=22 asej=2.64e-14 adej=2.64e-14 psej=1.936e-06 pdej=1.936e-06 $ 2 units
Nband2_2 band2 ph2 band2 vss nmos_slvt l=200n nfin=44 asej=5.28e-14 adej=5.28e-14 psej=3.872e-06 pdej=3.872e-06 $ 4 units
Nband3_2 band3 ph2 band3 vss nmos_slvt l=200n nfin=88 asej=1.056e-13 adej=1.056e-13 psej=7.744e-06 pdej=7.744e-06 $ 8 units
Nhold2 ph2 ring_en_b vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ holds the stopped state

* Build stage 3
Nfixed_p3 sp3 vbp vdd vdd pmos_slvt l=40n nfin=47 asej=5.64e-14 adej=5.64e-14 psej=4.136e-06 pdej=4.136e-06 $ 47 times the bias, about 85 % of the stage current
Ntune_p3 sp3 vcp vdd vdd pmos_slvt l=40n nfin=43 asej=5.16e-14 adej=5.16e-14 psej=3.784e-06 pdej=3.784e-06 $ 43/30 of the tuning current
Ninv_p3 ph3 ph2 sp3 vdd pmos_rvt l=20n nfin=96 asej=1.152e-13 adej=1.152e-13 psej=8.448e-06 pdej=8.448e-06 $ strong enough that the legs set the current at every corner
Ninv_n3 ph3 ph2 sn3 vss nmos_rvt l=20n nfin=96 asej=1.152e-13 adej=1.152e-13 psej=8.448e-06 pdej=8.448e-06 $ as above
Nfixed_n3 sn3 vbn vss vss nmos_lvt l=40n nfin=47 asej=5.64e-14 adej=5.64e-14 psej=4.136e-06 pdej=4.136e-06 $ 47 times the bias
Ntune_n3 sn3 vcn vss vss nmos_lvt l=40n nfin=43 asej=5.16e-14 adej=5.16e-14 psej=3.784e-06 pdej=3.784e-06 $ 43/30 of the tuning current
Ncap_n3 vss ph3 vss vss nmos_slvt l=100n nfin=24 asej=2.88e-14 adej=2.88e-14 psej=2.112e-06 pdej=2.112e-06 $ fixed load, its oxide tracks the bias current over process
Ncap_p3 vdd ph3 vdd vdd pmos_slvt l=100n nfin=24 asej=2.88e-14 adej=2.88e-14 psej=2.112e-06 pdej=2.112e-06 $ as above
Nband0_3 band0 ph3 band0 vss nmos_slvt l=200n nfin=11 asej=1.32e-14 adej=1.32e-14 psej=9.68e-07 pdej=9.68e-07 $ unit band capacitor, off when band0 is high
Nband1_3 band1 ph3 band1 vss nmos_slvt l=200n nfin=22 asej=2.64e-14 adej=2.64e-14 psej=1.936e-06 pdej=1.936e-06 $ 2 units
Nband2_3 band2 ph3 band2 vss nmos_slvt l=200n nfin=44 asej=5.28e-14 adej=5.28e-14 psej=3.872e-06 pdej=3.872e-06 $ 4 units
Nband3_3 band3 ph3 band3 vss nmos_slvt l=200n nfin=88 asej=1.056e-13 adej=1.056e-13 psej=7.744e-06 pdej=7.744e-06 $ 8 units
Nhold3 ph3 ring_en vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ holds the stopped state

* Load internal nets
Cw_ring_en_b ring_en_b vss {0.15f*wire_scale}
Cw_bias_in bias_in vss {0.15f*wire_scale}
Cw_vbp vbp vss {0.15f*wire_scale}
Cw_vbn_in vbn_in vss {0.15f*wire_scale}
Cw_vbn vbn vss {0.15f*wire_scale}
Cw_start start vss {0.15f*wire_scale}
Cw_start_b start_b vss {0.15f*wire_scale}
Cw_tune_source tune_source vss {0.15f*wire_scale}
Cw_tune_return tune_return vss {0.15f*wire_scale}
Cw_window_low window_low vss {0.15f*wire_scale}
Cw_replica replica vss {0.15f*wire_scale}
Cw_replica_source replica_source vss {0.15f*wire_scale}
Cw_vcp vcp vss {0.15f*wire_scale}
Cw_vcn vcn vss {0.15f*wire_scale}
Cw_sp1 sp1 vss {0.15f*wire_scale}
Cw_sn1 sn1 vss {0.15f*wire_scale}
Cw_sp2 sp2 vss {0.15f*wire_scale}
Cw_sn2 sn2 vss {0.15f*wire_scale}
Cw_sp3 sp3 vss {0.15f*wire_scale}
Cw_sn3 sn3 vss {0.15f*wire_scale}

.ends ring
