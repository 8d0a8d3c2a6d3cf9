* hb_sequencer under co-simulation

* Note that the bridges reference node 0, so the logic sees the board ground rather than VSS.
.subckt hb_sequencer clk pd reset_n bias_en comp_en drv_en pd_n clk_run ready VDD VSS
ASEQIN [clk pd reset_n] [clk_d pd_d reset_d] seq_in
.model seq_in adc_bridge in_low={0.5*vddl} in_high={0.5*vddl}
ASEQ [clk_d pd_d reset_d] [bias_en_d comp_en_d drv_en_d pd_n_d clk_run_d ready_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hb_sequencer.vvp"]
ASEQOUT [bias_en_d comp_en_d drv_en_d pd_n_d clk_run_d ready_d] [bias_en comp_en drv_en pd_n clk_run ready] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddl} t_rise=0.3n t_fall=0.3n
.ends hb_sequencer
