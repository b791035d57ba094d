* Rowvane clock generator
.subckt rowvane ref_in clk_spine fb_slow divert_count0 divert_count1 band0 band1 band2 band3 div_sel0 div_sel1
+ vc_preset cp_en ring_en dcc_en vdd vss

* Compare phases
Xrefbuf ref_in ref vdd vss refbuf
Xpfd ref fb up dn vdd vss pfd

* Pump through the strike limiter into the filter
Xpump up dn cp_en pump_out vhold ib_cp vdd vss chargepump
Xlimiter pump_out vctrl vhold divert_count0 divert_count1 ib_lim ib_cp vdd vss limiter
Xfilter vctrl vc_preset vdd vss filter

* Oscillate and divide
Xring vctrl band0 band1 band2 band3 ring_en ib_ring ph1 ph2 ph3 vdd vss ring
Xringbuf ph1 ph2 ph3 ck_div ck_dcc vdd vss ringbuf
Xdivider ck_div div_sel0 div_sel1 fb fb_slow vdd vss divider

* Correct the duty cycle into the spine
Xdcc ck_dcc dcc_en ib_dcc clk_spine vdd vss dcc

* Bias every block
Xbias ib_cp ib_lim ib_ring ib_dcc vdd vss bias

* Load the nets between blocks
Cw_vctrl vctrl vss {2f*wire_scale}
Cw_pump_out pump_out vss {2f*wire_scale}
Cw_vhold vhold vss {2f*wire_scale}
Cw_ref_in ref_in vss {0.5f*wire_scale}
Cw_ref ref vss {0.5f*wire_scale}
Cw_fb fb vss {0.5f*wire_scale}
Cw_up up vss {0.5f*wire_scale}
Cw_dn dn vss {0.5f*wire_scale}
Cw_ph1 ph1 vss {0.5f*wire_scale}
Cw_ph2 ph2 vss {0.5f*wire_scale}
Cw_ph3 ph3 vss {0.5f*wire_scale}
Cw_ck_div ck_div vss {0.5f*wire_scale}
Cw_ck_dcc ck_dcc vss {0.5f*wire_scale}
Cw_clk_spine clk_spine vss {0.5f*wire_scale}
Cw_fb_slow fb_slow vss {0.5f*wire_scale}
Cw_divert_count0 divert_count0 vss {0.5f*wire_scale}
Cw_divert_count1 divert_count1 vss {0.5f*wire_scale}
Cw_ib_cp ib_cp vss {0.5f*wire_scale}
Cw_ib_lim ib_lim vss {0.5f*wire_scale}
Cw_ib_ring ib_ring vss {0.5f*wire_scale}
Cw_ib_dcc ib_dcc vss {0.5f*wire_scale}
Cw_band0 band0 vss {0.5f*wire_scale}
Cw_band1 band1 vss {0.5f*wire_scale}
Cw_band2 band2 vss {0.5f*wire_scale}
Cw_band3 band3 vss {0.5f*wire_scale}
Cw_div_sel0 div_sel0 vss {0.5f*wire_scale}
Cw_div_sel1 div_sel1 vss {0.5f*wire_scale}
Cw_vc_preset vc_preset vss {0.5f*wire_scale}
Cw_cp_en cp_en vss {0.5f*wire_scale}
Cw_ring_en ring_en vss {0.5f*wire_scale}
Cw_dcc_en dcc_en vss {0.5f*wire_scale}
.ends rowvane
