* Mismatch read-back deck, seed 4
.include netlist_seed04.sp
Xshift a b vdd vss shift
Xhold b c vdd vss hold
Vdd vdd 0 0.7
Vss vss 0 0
Vin a 0 0.35
.end
