* Limiter whose two coupled inputs have different memories
.subckt limiter pump_out vctrl vhold divert_count0 divert_count1 ib_lim vdd vss
Rs pump_out lim {5k*res_scale}
Cpos_pump pump_out pos_pump {100f*cap_scale}
Rpos_pump pos_pump level_low {500k*res_scale}
Cneg_pump pump_out neg_pump {100f*cap_scale}
Rneg_pump neg_pump level_high {250k*res_scale}
.ends limiter
