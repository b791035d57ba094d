* Charge pump
.subckt chargepump up dn cp_en pump_out vhold ib_cp vdd vss

* Mirror the bias into the UP source
* The sources run in weak inversion with 256 fins each, for a current mismatch of 4.5 % sigma (UP) and 6 %
* (DN, through the servo) at tt, 7.6 % at most at ff. The normal drop across Rs then keeps its distance
* from the trip point.
Nup_diode ib_cp ib_cp vdd vdd pmos_lvt l=60n nfin=256 asej=3.072e-13 adej=3.072e-13 psej=2.253e-5 pdej=2.253e-5 $ 10 uA, sets the UP gate
Nup_source up_node ib_cp vdd vdd pmos_lvt l=60n nfin=256 asej=3.072e-13 adej=3.072e-13 psej=2.253e-5 pdej=2.253e-5 $ 0.04 uA a fin
Nup_replica replica_up ib_cp vdd vdd pmos_lvt l=60n nfin=256 asej=3.072e-13 adej=3.072e-13 psej=2.253e-5 pdej=2.253e-5 $ equal to the UP source
Cup_gate ib_cp vdd {200f*cap_scale} $ holds the gate while a strike pulls up_node above vdd

* Steer UP current
* The switch gates turn on to up_on_level, not to vss, so the conducting switch is saturated and holds
* up_node still while pump_out swings across Rs. Switches driven to the rail sit in triode, and up_node
* then follows pump_out. The 13 fF of source junction on up_node trades charge with vhold at every pulse,
* which loses about half the charge of a short pulse and gives about 20 ps of static phase offset.
* With saturated switches the threshold difference of the out and hold pair moves up_node, so the
* switches have 64 fins. One sigma on one switch gives 2 ps of static phase offset at tt.
Nup_out up_node up_out_b pump_out vdd pmos_slvt l=20n nfin=64 asej=7.68e-14 adej=7.68e-14 psej=5.632e-6 pdej=5.632e-6 $ 0.16 uA a fin, deep in weak inversion
Nup_hold up_node up_out vhold vdd pmos_slvt l=20n nfin=64 asej=7.68e-14 adej=7.68e-14 psej=5.632e-6 pdej=5.632e-6 $ matches the out device

* Steer DN current
Ndn_out dn_node dn_out pump_out vss nmos_slvt l=20n nfin=64 asej=7.68e-14 adej=7.68e-14 psej=5.632e-6 pdej=5.632e-6 $ as the UP pair
Ndn_hold dn_node dn_out_b vhold vss nmos_slvt l=20n nfin=64 asej=7.68e-14 adej=7.68e-14 psej=5.632e-6 pdej=5.632e-6 $ as the UP pair
Ndn_source dn_node dn_gate vss vss nmos_lvt l=60n nfin=256 asej=3.072e-13 adej=3.072e-13 psej=2.253e-5 pdej=2.253e-5 $ as the UP source
Ndn_replica replica_dn dn_gate vss vss nmos_lvt l=60n nfin=256 asej=3.072e-13 adej=3.072e-13 psej=2.253e-5 pdej=2.253e-5 $ equal to the DN source
Cdn_gate dn_gate vss {200f*cap_scale} $ as Cup_gate

* Gate UP with cp_en
Nup_nand_p1 up_nand up vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ drives an inverter and a pass gate
Nup_nand_p2 up_nand cp_en vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ as above
Nup_nand_n1 up_nand up up_stack vss nmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 $ stacked, so wider
Nup_nand_n2 up_stack cp_en vss vss nmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 $ as above

* Split UP into matched phases
* up_and passes an inverter and up_late an always-on pass gate of about the same delay. The out and hold
* drivers then switch together, and any gap between the two switches is the same at turn-on and at
* turn-off, so the charge that the gap leaves on up_node cancels over the pulse.
Nup_and_p up_and up_nand vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ drives one driver
Nup_and_n up_and up_nand vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ as above
Nup_pass_n up_late vdd up_nand vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ matches the inverter delay
Nup_pass_p up_late vss up_nand vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as above

* Drive the UP switch gates
* The pull-downs end at up_on_level, only about 0.36 V below their gates, so they are slvt and wide.
Nup_out_p up_out_b up_and vdd vdd pmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 $ drives one 64-fin gate
Nup_out_n up_out_b up_and up_on_level vss nmos_slvt l=20n nfin=24 asej=2.88e-14 adej=2.88e-14 psej=2.112e-6 pdej=2.112e-6 $ low drive, see above
Nup_hold_p up_out up_late vdd vdd pmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 $ as the out driver
Nup_hold_n up_out up_late up_on_level vss nmos_slvt l=20n nfin=24 asej=2.88e-14 adej=2.88e-14 psej=2.112e-6 pdej=2.112e-6 $ as the out driver

* Invert DN and cp_en
* The DN side is the complement of the UP side and needs low-active inputs. The extra inverter delays
* the DN pulse by a few ps but leaves its width alone.
Ndn_inv_p dn_b dn vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ drives one NOR input
Ndn_inv_n dn_b dn vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ as above
Nenable_inv_p cp_en_b cp_en vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ static
Nenable_inv_n cp_en_b cp_en vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ static

* Gate DN with cp_en
Ndn_nor_p1 dn_stack dn_b vdd vdd pmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 $ 8 fins against 6 in the UP NAND stack give equal UP and DN widths
Ndn_nor_p2 dn_and cp_en_b dn_stack vdd pmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 $ as above
Ndn_nor_n1 dn_and dn_b vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ drives an inverter and a pass gate
Ndn_nor_n2 dn_and cp_en_b vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ as above

* Split DN into matched phases
Ndn_nand_p dn_nand dn_and vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ as the UP inverter
Ndn_nand_n dn_nand dn_and vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ as the UP inverter
Ndn_pass_n dn_late vdd dn_and vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as the UP pass gate
Ndn_pass_p dn_late vss dn_and vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as the UP pass gate

* Drive the DN switch gates
* The pull-ups start from dn_on_level, the mirror of the UP drivers.
Ndn_out_p dn_out dn_nand dn_on_level vdd pmos_slvt l=20n nfin=24 asej=2.88e-14 adej=2.88e-14 psej=2.112e-6 pdej=2.112e-6 $ as the UP drivers
Ndn_out_n dn_out dn_nand vss vss nmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 $ drives one 64-fin gate
Ndn_hold_p dn_out_b dn_late dn_on_level vdd pmos_slvt l=20n nfin=24 asej=2.88e-14 adej=2.88e-14 psej=2.112e-6 pdej=2.112e-6 $ as the UP drivers
Ndn_hold_n dn_out_b dn_late vss vss nmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 $ as the out driver

* Replicate the steered path at vhold
Nreplica_up_switch replica_up up_on_level replica vdd pmos_slvt l=20n nfin=64 asej=7.68e-14 adej=7.68e-14 psej=5.632e-6 pdej=5.632e-6 $ always on at up_on_level, as Nup_out
Nreplica_dn_switch replica_dn dn_on_level replica vss nmos_slvt l=20n nfin=64 asej=7.68e-14 adej=7.68e-14 psej=5.632e-6 pdej=5.632e-6 $ always on at dn_on_level, as Ndn_out

* Servo the DN gate until the replica sits at vhold
* Cservo makes the servo slow, so that the vhold lift after a strike moves the DN gate by a fraction of a
* millivolt. Its resistive tail keeps some current down to the window bottom, where an NMOS pair with a
* transistor tail would starve.
Nservo_replica servo_out replica servo_tail vss nmos_slvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 $ 7.5 mV sigma, under 0.3 % of Ip
Nservo_vhold servo_mirror vhold servo_tail vss nmos_slvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 $ as above
Nservo_mirror servo_mirror servo_mirror vdd vdd pmos_lvt l=60n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ a few tenths of a uA
Nservo_load servo_out servo_mirror vdd vdd pmos_lvt l=60n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ as above
Rservo_tail servo_tail vss {1meg*res_scale}
Cservo servo_out vdd {2p*cap_scale} $ dominant pole of the servo
Ndn_feed dn_gate servo_out vdd vdd pmos_lvt l=60n nfin=256 asej=3.072e-13 adej=3.072e-13 psej=2.253e-5 pdej=2.253e-5 $ keeps the servo output near 0.5 V, away from its tail
Ndn_diode dn_gate dn_gate vss vss nmos_lvt l=60n nfin=256 asej=3.072e-13 adej=3.072e-13 psej=2.253e-5 pdej=2.253e-5 $ sets the DN gate

* Set the UP switch on level
* up_on_level sits one switch gate-source voltage below vdd-140mV, taken from an eighth of a switch at the
* same current density, so up_node stays near vdd-140mV while either switch conducts. Near the top of the
* window the out switch leaves saturation and up_node follows pump_out again.
Rup_level vdd up_level_top {112k*res_scale} $ 140 mV at 1.25 uA, which tracks 1/res_scale
Nup_level_diode up_level_top up_on_level up_on_level vdd pmos_slvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 $ an eighth of a switch at an eighth of Ip
Nup_level_sink up_on_level dn_gate vss vss nmos_lvt l=60n nfin=32 asej=3.84e-14 adej=3.84e-14 psej=2.816e-6 pdej=2.816e-6 $ an eighth of the DN source
Cup_level up_on_level vss {1p*cap_scale} $ absorbs the gate charge of the switches

* Set the DN switch on level
Rdn_level dn_level_bottom vss {112k*res_scale} $ as Rup_level
Ndn_level_diode dn_on_level dn_on_level dn_level_bottom vss nmos_slvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 $ as Nup_level_diode
Ndn_level_source dn_on_level ib_cp vdd vdd pmos_lvt l=60n nfin=32 asej=3.84e-14 adej=3.84e-14 psej=2.816e-6 pdej=2.816e-6 $ an eighth of the UP source
Cdn_level dn_on_level vss {1p*cap_scale} $ as Cup_level

* Add wire loads
Cw_up_node up_node vss {0.15f*wire_scale}
Cw_dn_node dn_node vss {0.15f*wire_scale}
Cw_up_out up_out vss {0.15f*wire_scale}
Cw_up_out_b up_out_b vss {0.15f*wire_scale}
Cw_up_nand up_nand vss {0.15f*wire_scale}
Cw_up_and up_and vss {0.15f*wire_scale}
Cw_up_late up_late vss {0.15f*wire_scale}
Cw_dn_out dn_out vss {0.15f*wire_scale}
Cw_dn_out_b dn_out_b vss {0.15f*wire_scale}
Cw_dn_b dn_b vss {0.15f*wire_scale}
Cw_cp_en_b cp_en_b vss {0.15f*wire_scale}
Cw_dn_and dn_and vss {0.15f*wire_scale}
Cw_dn_nand dn_nand vss {0.15f*wire_scale}
Cw_dn_late dn_late vss {0.15f*wire_scale}
Cw_up_stack up_stack vss {0.15f*wire_scale}
Cw_dn_stack dn_stack vss {0.15f*wire_scale}
Cw_replica_up replica_up vss {0.15f*wire_scale}
Cw_replica_dn replica_dn vss {0.15f*wire_scale}
Cw_replica replica vss {0.15f*wire_scale}
Cw_dn_gate dn_gate vss {0.15f*wire_scale}
Cw_servo_out servo_out vss {0.15f*wire_scale}
Cw_servo_mirror servo_mirror vss {0.15f*wire_scale}
Cw_servo_tail servo_tail vss {0.15f*wire_scale}
Cw_up_on_level up_on_level vss {0.15f*wire_scale}
Cw_up_level_top up_level_top vss {0.15f*wire_scale}
Cw_dn_on_level dn_on_level vss {0.15f*wire_scale}
Cw_dn_level_bottom dn_level_bottom vss {0.15f*wire_scale}

.ends chargepump
