* sequencer as Icarus through d_cosim, for every bench but idle
.subckt sequencer VDD VSS CLK RESETN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ BIT SHARE XFER RST
asample [CLK RESETN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9]
+ [d_clk d_resetn d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9] sequencer_sample
alogic [d_clk d_resetn d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9]
+ [d_bit d_share d_xfer d_rst] sequencer_rtl
adrive [d_bit d_share d_xfer d_rst] [BIT SHARE XFER RST] sequencer_drive

* thresholds at half the supply, edges as a kit cell driving the core
.model sequencer_sample adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model sequencer_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=150p t_fall=150p
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]
.ends sequencer
