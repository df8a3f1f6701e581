* CONTROLLER IN ICARUS
* d_cosim lists each vector's bits from the most significant one, as in a Verilog concatenation.
* The RTL must be compiled first, to build/ctrl/flareg_ctrl_cosim.vvp. The default 1 ns delays of
* d_cosim and the bridges, and the bridges' 1 ns edges, are cut to a few ps, so that the kit
* buffers alone set the output timing. The routed logic's own delay (under 2 ns from PD to
* core_en at the slow corner) is left out. Each run logs one "output scheduled with impossible
* delay" at 20 ps, when Icarus's first outputs arrive at the start; CORE_EN and READY keep their
* timing.
.subckt flareg_ctrl_cosim VIN VSS CLK RST_N EN PD TRIM_DATA0 TRIM_DATA1 TRIM_DATA2 TRIM_DATA3 TRIM_WE
+ DISCH_DATA DISCH_WE CORE_EN TRIM0 TRIM1 TRIM2 TRIM3 READY DISCH
.model ctrl_rtl d_cosim simulation="ivlng" delay=1e-12 sim_args=["$ROOT/build/ctrl/flareg_ctrl_cosim.vvp"]
.model ctrl_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2e-11 t_fall=2e-11)

* INPUTS
ainputs [DISCH_WE DISCH_DATA TRIM_WE TRIM_DATA3 TRIM_DATA2 TRIM_DATA1 TRIM_DATA0 PD EN RST_N CLK]
+ [d_disch_we d_disch_data d_trim_we d_trim_data3 d_trim_data2 d_trim_data1 d_trim_data0 d_pd d_en
+ d_rst_n d_clk] ctrl_adc

* LOGIC
actrl [d_disch_we d_disch_data d_trim_we d_trim_data3 d_trim_data2 d_trim_data1 d_trim_data0 d_pd d_en
+ d_rst_n d_clk] [d_disch d_ready d_trim3 d_trim2 d_trim1 d_trim0 d_core_en] ctrl_rtl

* OUTPUTS
* The bridge drives only the input of a kit buffer, which is supplied from VIN and drives the pin.
aoutputs [d_disch d_ready d_trim3 d_trim2 d_trim1 d_trim0 d_core_en]
+ [disch_rtl ready_rtl trim3_rtl trim2_rtl trim1_rtl trim0_rtl core_en_rtl] ctrl_dac
XDISCH disch_rtl VSS VSS VIN VIN DISCH sky130_fd_sc_hd__buf_2
XREADY ready_rtl VSS VSS VIN VIN READY sky130_fd_sc_hd__buf_2
XTRIM3 trim3_rtl VSS VSS VIN VIN TRIM3 sky130_fd_sc_hd__buf_2
XTRIM2 trim2_rtl VSS VSS VIN VIN TRIM2 sky130_fd_sc_hd__buf_2
XTRIM1 trim1_rtl VSS VSS VIN VIN TRIM1 sky130_fd_sc_hd__buf_2
XTRIM0 trim0_rtl VSS VSS VIN VIN TRIM0 sky130_fd_sc_hd__buf_2
XCORE_EN core_en_rtl VSS VSS VIN VIN CORE_EN sky130_fd_sc_hd__buf_2
.ends flareg_ctrl_cosim
