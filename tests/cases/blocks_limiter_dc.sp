* Limiter with DC-coupled comparator inputs, for the memory reading
.subckt limiter pump_out vctrl vhold divert_count0 divert_count1 ib_lim ib_replica
+ vdd vss
Rs pump_out lim {5k*res_scale}
Cw_pos_pump pos_pump vss {0.15f*wire_scale}
Cw_lim lim vss {2f*wire_scale}
.ends limiter
