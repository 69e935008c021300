.include ../build/horde_ctrl.spice

.subckt horde vdd vss rail vref clk rst_n enable arm trig droop_done ready timeout
+ code7 code6 code5 code4 code3 code2 code1 code0

xsh rail hold_a hold_b buf_in track_a track_b sel_a vdd vss sample_hold
xcmp hold_a hold_b top top_ref cmp_clk sar out valid vdd vss comparator
xtiming clk cap_en sar conv out valid track_a track_b cmp_clk sel_a higher vdd vss capture_timing
xbuf buf_in ain ain vbn enable vdd vss buffer
xdac ain top top_ref vref sample code7 code6 code5 code4 code3 code2 code1 code0 vdd vss dac
xbias enable vbn vdd vss bias
xctrl clk rst_n enable arm trig higher out droop_done ready timeout
+ code7 code6 code5 code4 code3 code2 code1 code0 cap_en sar sample conv vdd vss horde_ctrl

* wire estimates
cw_rail rail vss 30f
cw_clk clk vss 20f
cw_ain ain vss 25f
cw_vref vref vss 25f
.ends horde
