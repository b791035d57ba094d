* Strike limiter
.subckt limiter pump_out vctrl vhold divert_count0 divert_count1 ib_lim ib_cp vdd vss

* Sense the pump current
Rs pump_out lim {5k*res_scale}

* Mirror the bias for the tails and the timer
* The PMOS mirror that feeds the NMOS reference carries 80 mV of resistor degeneration, which cuts its current
* mismatch about three times against a bare weak-inversion mirror.
Rbias_diode vdd bias_diode_source {8k*res_scale}
Nbias_diode ib_lim ib_lim bias_diode_source vdd pmos_lvt l=60n nfin=32 asej=3.84e-14 adej=3.84e-14 psej=2.816e-6 pdej=2.816e-6 $ 10 uA, degenerated
Rnref_feed vdd nref_feed_source {8k*res_scale}
Nnref_feed nref ib_lim nref_feed_source vdd pmos_lvt l=60n nfin=32 asej=3.84e-14 adej=3.84e-14 psej=2.816e-6 pdej=2.816e-6 $ 10 uA into the NMOS reference
Nnref_diode nref nref vss vss nmos_lvt l=60n nfin=16 asej=1.92e-14 adej=1.92e-14 psej=1.408e-6 pdej=1.408e-6 $ gate of every NMOS tail
Npref_feed pref nref vss vss nmos_lvt l=60n nfin=16 asej=1.92e-14 adej=1.92e-14 psej=1.408e-6 pdej=1.408e-6 $ 10 uA into the PMOS reference
Npref_diode pref pref vdd vdd pmos_lvt l=60n nfin=32 asej=3.84e-14 adej=3.84e-14 psej=2.816e-6 pdej=2.816e-6 $ undegenerated, for tails near vdd

* Set the trip levels with 2Ip in replica Rs
* The replica source is a copy of the pump's UP source on the pump's own gate, ib_cp, so that a bias error
* moves the pump current and both trip levels together.
Nlevel_source level_high ib_cp vdd vdd pmos_lvt l=60n nfin=512 asej=6.144e-13 adej=6.144e-13 psej=4.506e-5 pdej=4.506e-5 $ 2Ip, twice the UP source, 2 % sigma
Rreplica_high level_high level_mid {5k*res_scale}
Rreplica_low level_mid level_low {5k*res_scale}
Rlevel_base level_low vss {11.5k*res_scale} $ puts level_low at 0.23 V

* Couple the comparator inputs
* The inputs are coupled through 100 fF and biased through 500 kOhm from the trip levels, which lets them
* work anywhere in the control window. The pair then sees the voltage across Rs as it changes, with a
* 50 ns memory. A pump current held for longer than that and then reversed moves the trip point by up to
* Ip*Rs.
Cpos_pump pump_out pos_pump {100f*cap_scale}
Rpos_pump pos_pump level_low {500k*res_scale}
Cpos_lim lim pos_lim {100f*cap_scale}
Rpos_lim pos_lim level_mid {500k*res_scale}
Cneg_pump pump_out neg_pump {100f*cap_scale}
Rneg_pump neg_pump level_high {500k*res_scale}
Cneg_lim lim neg_lim {100f*cap_scale}
Rneg_lim neg_lim level_mid {500k*res_scale}

* Compare for a positive strike
* The output is taken on the lim side. A strike drives the pump-side gate far above vdd, and that device then
* pins the tail at the diode voltage, which keeps the lim-side device off.
* The loads of both comparators have 32 fins. At ss the tail sits at 0.07 V to 0.2 V and the output moves
* only 2 mV to 3 mV for each mV across Rs, so the loads' threshold mismatch moves the trip point far. With
* 16 fins the trip margin at 3 sigma fell to 13.3 mV at ss and -40 C.
Npos_pump pos_diode pos_pump pos_tail vss nmos_slvt l=20n nfin=48 asej=5.76e-14 adej=5.76e-14 psej=4.224e-6 pdej=4.224e-6 $ 3.1 mV sigma across the pair
Npos_lim pos_out pos_lim pos_tail vss nmos_slvt l=20n nfin=48 asej=5.76e-14 adej=5.76e-14 psej=4.224e-6 pdej=4.224e-6 $ as above
Npos_diode pos_diode pos_diode vdd vdd pmos_lvt l=20n nfin=32 asej=3.84e-14 adej=3.84e-14 psej=2.816e-6 pdej=2.816e-6 $ short, for a fast mirror; 32 fins for a tighter trip point
Npos_load pos_out pos_diode vdd vdd pmos_lvt l=20n nfin=32 asej=3.84e-14 adej=3.84e-14 psej=2.816e-6 pdej=2.816e-6 $ as above
Npos_tail pos_tail nref vss vss nmos_lvt l=60n nfin=192 asej=2.304e-13 adej=2.304e-13 psej=1.69e-5 pdej=1.69e-5 $ 120 uA
Npos_inv_p pos_trip_b pos_out vdd vdd pmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 $ drives the divert gate
Npos_inv_n pos_trip_b pos_out vss vss nmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 $ as above

* Compare for a negative strike
Nneg_pump neg_out neg_pump neg_tail vdd pmos_slvt l=20n nfin=48 asej=5.76e-14 adej=5.76e-14 psej=4.224e-6 pdej=4.224e-6 $ as the positive pair
Nneg_lim neg_diode neg_lim neg_tail vdd pmos_slvt l=20n nfin=48 asej=5.76e-14 adej=5.76e-14 psej=4.224e-6 pdej=4.224e-6 $ as the positive pair
Nneg_diode neg_diode neg_diode vss vss nmos_lvt l=20n nfin=32 asej=3.84e-14 adej=3.84e-14 psej=2.816e-6 pdej=2.816e-6 $ 32 fins, as the positive loads
Nneg_load neg_out neg_diode vss vss nmos_lvt l=20n nfin=32 asej=3.84e-14 adej=3.84e-14 psej=2.816e-6 pdej=2.816e-6 $ as above
Nneg_tail neg_tail pref vdd vdd pmos_lvt l=60n nfin=384 asej=4.608e-13 adej=4.608e-13 psej=3.379e-5 pdej=3.379e-5 $ 120 uA
Nneg_inv_p neg_trip_b neg_out vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ threshold set low, neg_out rises only to about 0.43 V at ss
Nneg_inv_n neg_trip_b neg_out vss vss nmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 $ as above

* Start the hold timer on any trip
Ntimer_set_pos timer pos_trip_b vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ charges the timer in about 30 ps
Ntimer_set_neg timer neg_trip_b vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ as above
Ntimer_discharge timer nref vss vss nmos_lvt l=60n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.64e-7 pdej=2.64e-7 $ 1.9 uA sets the 2 ns hold

* End the hold
* The gate capacitance of this inverter is the timing capacitor. A MOS capacitor with drain and source
* joined leaves a singular internal node in ngspice.
Nhold_p hold_b timer vdd vdd pmos_lvt l=60n nfin=52 asej=6.24e-14 adej=6.24e-14 psej=4.576e-6 pdej=4.576e-6 $ about 11 fF of gate with the NMOS
Nhold_n hold_b timer vss vss nmos_lvt l=60n nfin=52 asej=6.24e-14 adej=6.24e-14 psej=4.576e-6 pdej=4.576e-6 $ as above

* Combine trips and hold into divert
Ndivert_p1 divert pos_trip_b vdd vdd pmos_lvt l=20n nfin=12 asej=1.44e-14 adej=1.44e-14 psej=1.056e-6 pdej=1.056e-6 $ 3 fF of switch gates in 9 ps at ss
Ndivert_p2 divert neg_trip_b vdd vdd pmos_lvt l=20n nfin=12 asej=1.44e-14 adej=1.44e-14 psej=1.056e-6 pdej=1.056e-6 $ as above
Ndivert_p3 divert hold_b vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ keeps the divert, speed does not matter
Ndivert_n1 divert pos_trip_b divert_stack1 vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ releases only, speed does not matter
Ndivert_n2 divert_stack1 neg_trip_b divert_stack2 vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ as above
Ndivert_n3 divert_stack2 hold_b vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ as above
Ndivert_inv_p divert_b divert vdd vdd pmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 $ drives the other switch halves
Ndivert_inv_n divert_b divert vss vss nmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 $ as above

* Switch lim between vctrl and vhold
* The switches are wide so that the strike current through them moves lim by under 0.1 V. A larger move
* drags the lim-side comparator inputs along and slows the trip.
Ns_pass_n lim divert_b vctrl vss nmos_slvt l=20n nfin=24 asej=2.88e-14 adej=2.88e-14 psej=2.112e-6 pdej=2.112e-6 $ S_pass
Ns_pass_p lim divert vctrl vdd pmos_slvt l=20n nfin=24 asej=2.88e-14 adej=2.88e-14 psej=2.112e-6 pdej=2.112e-6 $ S_pass
Ns_divert_n lim divert vhold vss nmos_slvt l=20n nfin=24 asej=2.88e-14 adej=2.88e-14 psej=2.112e-6 pdej=2.112e-6 $ S_divert
Ns_divert_p lim divert_b vhold vdd pmos_slvt l=20n nfin=24 asej=2.88e-14 adej=2.88e-14 psej=2.112e-6 pdej=2.112e-6 $ S_divert

* Clock the count's slaves from the timer
* This inverter switches at about 0.4 V, above the hold inverter. The slaves therefore close about 0.8 ns
* before divert falls and opens the masters, and the count cannot race through both latches.
Nslave_p slave_b timer vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ strong pull-up, high threshold
Nslave_n slave_b timer vss vss nmos_rvt l=40n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ weak pull-down, high threshold
Nslave_inv_p slave slave_b vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ minimum
Nslave_inv_n slave slave_b vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ minimum

* Count diverts in Gray code
* Two master-slave stages form a Johnson counter (next count0 = not count1, next count1 = count0), so each
* divert changes exactly one output bit. The logic can then take a count that moved by two steps between its
* samples as a change, where a single toggle would have returned to its old level.
Nmaster0_n count1_b divert_b master0 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ master of count0, open while divert is low
Nmaster0_p count1_b divert master0 vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as above
Nmaster0_inv_p master0_b master0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ minimum
Nmaster0_inv_n master0_b master0 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ minimum
Nmaster0_keep_p master0 master0_b vdd vdd pmos_lvt l=80n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ weak keeper
Nmaster0_keep_n master0 master0_b vss vss nmos_lvt l=80n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ weak keeper
Nslave0_pass_n master0_b slave stored0 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ slave of count0, open during the hold
Nslave0_pass_p master0_b slave_b stored0 vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as above
Ncount0_p divert_count0 stored0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ drives the logic's synchroniser
Ncount0_n divert_count0 stored0 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as above
Nslave0_keep_p stored0 divert_count0 vdd vdd pmos_lvt l=80n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ weak keeper
Nslave0_keep_n stored0 divert_count0 vss vss nmos_lvt l=80n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ weak keeper
Ncount0_copy_p count0_copy stored0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ own copy of count0 for the next master, keeps its opening off the output
Ncount0_copy_n count0_copy stored0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ as above
Nmaster1_n count0_copy divert_b master1 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ master of count1, as count0
Nmaster1_p count0_copy divert master1 vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as above
Nmaster1_inv_p master1_b master1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ minimum
Nmaster1_inv_n master1_b master1 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ minimum
Nmaster1_keep_p master1 master1_b vdd vdd pmos_lvt l=80n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ weak keeper
Nmaster1_keep_n master1 master1_b vss vss nmos_lvt l=80n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ weak keeper
Nslave1_pass_n master1_b slave stored1 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ slave of count1, as count0
Nslave1_pass_p master1_b slave_b stored1 vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as above
Ncount1_p divert_count1 stored1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ drives the logic's synchroniser
Ncount1_n divert_count1 stored1 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as above
Nslave1_keep_p stored1 divert_count1 vdd vdd pmos_lvt l=80n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ weak keeper
Nslave1_keep_n stored1 divert_count1 vss vss nmos_lvt l=80n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ weak keeper
Ncount1_inv_p count1_b divert_count1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ drives the count0 master input, not a keeper node
Ncount1_inv_n count1_b divert_count1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ as above

* Hold vhold at vctrl
* Two 5-transistor amplifiers in parallel cover the window, the NMOS pair the top and the PMOS pair the
* bottom. During a divert each tail gets 200 uA more, so that the diverted charge is gone from C_hold
* before lim returns to vctrl.
Nbuffer_n_in buffer_n_diode vctrl buffer_n_tail vss nmos_slvt l=20n nfin=64 asej=7.68e-14 adej=7.68e-14 psej=5.632e-6 pdej=5.632e-6 $ weak inversion, high gm
Nbuffer_n_out vhold vhold buffer_n_tail vss nmos_slvt l=20n nfin=64 asej=7.68e-14 adej=7.68e-14 psej=5.632e-6 pdej=5.632e-6 $ as above
Nbuffer_n_diode buffer_n_diode buffer_n_diode vdd vdd pmos_lvt l=20n nfin=32 asej=3.84e-14 adej=3.84e-14 psej=2.816e-6 pdej=2.816e-6 $ carries the boosted current
Nbuffer_n_load vhold buffer_n_diode vdd vdd pmos_lvt l=20n nfin=32 asej=3.84e-14 adej=3.84e-14 psej=2.816e-6 pdej=2.816e-6 $ as above
Nbuffer_n_tail buffer_n_tail nref vss vss nmos_lvt l=60n nfin=80 asej=9.6e-14 adej=9.6e-14 psej=7.04e-6 pdej=7.04e-6 $ 50 uA
Nbuffer_n_boost buffer_n_boost nref vss vss nmos_lvt l=60n nfin=320 asej=3.84e-13 adej=3.84e-13 psej=2.816e-5 pdej=2.816e-5 $ 200 uA more during a divert
Nbuffer_n_switch buffer_n_tail divert buffer_n_boost vss nmos_lvt l=20n nfin=16 asej=1.92e-14 adej=1.92e-14 psej=1.408e-6 pdej=1.408e-6 $ on during a divert
Nbuffer_p_in buffer_p_diode vctrl buffer_p_tail vdd pmos_slvt l=20n nfin=64 asej=7.68e-14 adej=7.68e-14 psej=5.632e-6 pdej=5.632e-6 $ as the NMOS pair
Nbuffer_p_out vhold vhold buffer_p_tail vdd pmos_slvt l=20n nfin=64 asej=7.68e-14 adej=7.68e-14 psej=5.632e-6 pdej=5.632e-6 $ as the NMOS pair
Nbuffer_p_diode buffer_p_diode buffer_p_diode vss vss nmos_lvt l=20n nfin=32 asej=3.84e-14 adej=3.84e-14 psej=2.816e-6 pdej=2.816e-6 $ as the NMOS side
Nbuffer_p_load vhold buffer_p_diode vss vss nmos_lvt l=20n nfin=32 asej=3.84e-14 adej=3.84e-14 psej=2.816e-6 pdej=2.816e-6 $ as the NMOS side
Nbuffer_p_tail buffer_p_tail pref vdd vdd pmos_lvt l=60n nfin=160 asej=1.92e-13 adej=1.92e-13 psej=1.408e-5 pdej=1.408e-5 $ 50 uA
Nbuffer_p_boost buffer_p_boost pref vdd vdd pmos_lvt l=60n nfin=640 asej=7.68e-13 adej=7.68e-13 psej=5.632e-5 pdej=5.632e-5 $ 200 uA more during a divert
Nbuffer_p_switch buffer_p_tail divert_b buffer_p_boost vdd pmos_lvt l=20n nfin=16 asej=1.92e-14 adej=1.92e-14 psej=1.408e-6 pdej=1.408e-6 $ on during a divert
Chold vhold vss {2p*cap_scale}

* Add wire loads
Cw_lim lim vss {2f*wire_scale}
Cw_bias_diode_source bias_diode_source vss {0.15f*wire_scale}
Cw_nref_feed_source nref_feed_source vss {0.15f*wire_scale}
Cw_nref nref vss {0.15f*wire_scale}
Cw_pref pref vss {0.15f*wire_scale}
Cw_level_high level_high vss {0.15f*wire_scale}
Cw_level_mid level_mid vss {0.15f*wire_scale}
Cw_level_low level_low vss {0.15f*wire_scale}
Cw_pos_pump pos_pump vss {0.15f*wire_scale}
Cw_pos_lim pos_lim vss {0.15f*wire_scale}
Cw_neg_pump neg_pump vss {0.15f*wire_scale}
Cw_neg_lim neg_lim vss {0.15f*wire_scale}
Cw_pos_diode pos_diode vss {0.15f*wire_scale}
Cw_pos_out pos_out vss {0.15f*wire_scale}
Cw_pos_tail pos_tail vss {0.15f*wire_scale}
Cw_pos_trip_b pos_trip_b vss {0.15f*wire_scale}
Cw_neg_diode neg_diode vss {0.15f*wire_scale}
Cw_neg_out neg_out vss {0.15f*wire_scale}
Cw_neg_tail neg_tail vss {0.15f*wire_scale}
Cw_neg_trip_b neg_trip_b vss {0.15f*wire_scale}
Cw_timer timer vss {0.15f*wire_scale}
Cw_hold_b hold_b vss {0.15f*wire_scale}
Cw_divert divert vss {0.15f*wire_scale}
Cw_divert_b divert_b vss {0.15f*wire_scale}
Cw_divert_stack1 divert_stack1 vss {0.15f*wire_scale}
Cw_divert_stack2 divert_stack2 vss {0.15f*wire_scale}
Cw_slave slave vss {0.15f*wire_scale}
Cw_slave_b slave_b vss {0.15f*wire_scale}
Cw_master0 master0 vss {0.15f*wire_scale}
Cw_master0_b master0_b vss {0.15f*wire_scale}
Cw_stored0 stored0 vss {0.15f*wire_scale}
Cw_count0_copy count0_copy vss {0.15f*wire_scale}
Cw_master1 master1 vss {0.15f*wire_scale}
Cw_master1_b master1_b vss {0.15f*wire_scale}
Cw_stored1 stored1 vss {0.15f*wire_scale}
Cw_count1_b count1_b vss {0.15f*wire_scale}
Cw_buffer_n_diode buffer_n_diode vss {0.15f*wire_scale}
Cw_buffer_n_tail buffer_n_tail vss {0.15f*wire_scale}
Cw_buffer_n_boost buffer_n_boost vss {0.15f*wire_scale}
Cw_buffer_p_diode buffer_p_diode vss {0.15f*wire_scale}
Cw_buffer_p_tail buffer_p_tail vss {0.15f*wire_scale}
Cw_buffer_p_boost buffer_p_boost vss {0.15f*wire_scale}

.ends limiter
