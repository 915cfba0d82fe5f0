* ==============================================================================
* controller.inc  -  cycle controller in d_cosim, bridged to the analog nodes
* ==============================================================================

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------

Actrl_adc [clk_i rst_n_i cs_i we_i
+          addr4_i addr3_i addr2_i addr1_i addr0_i
+          din7_i din6_i din5_i din4_i din3_i din2_i din1_i din0_i]
+         [ctrl_clk ctrl_rst_n ctrl_cs ctrl_we
+          ctrl_addr4 ctrl_addr3 ctrl_addr2 ctrl_addr1 ctrl_addr0
+          ctrl_din7 ctrl_din6 ctrl_din5 ctrl_din4 ctrl_din3 ctrl_din2 ctrl_din1 ctrl_din0]
+         kemram_ctrl_adc

.model kemram_ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+      rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

* Node order follows in_vec[16:0] and out_vec[16:0] of kemram_ctrl_cosim.
Actrl [ctrl_clk ctrl_rst_n ctrl_cs ctrl_we
+      ctrl_addr4 ctrl_addr3 ctrl_addr2 ctrl_addr1 ctrl_addr0
+      ctrl_din7 ctrl_din6 ctrl_din5 ctrl_din4 ctrl_din3 ctrl_din2 ctrl_din1 ctrl_din0]
+     [ctrl_pre_n_z ctrl_row3_z ctrl_row2_z ctrl_row1_z ctrl_row0_z ctrl_col_z
+      ctrl_wl_en_z ctrl_we_en_z
+      ctrl_wdata7_z ctrl_wdata6_z ctrl_wdata5_z ctrl_wdata4_z
+      ctrl_wdata3_z ctrl_wdata2_z ctrl_wdata1_z ctrl_wdata0_z ctrl_se_launch_z]
+     kemram_ctrl_logic

* The library adds 10 ps of its own, and the cell delays below carry the timing.
.model kemram_ctrl_logic d_cosim simulation="$ROOT/build/cosim/kemram_ctrl_cosim.so"
+      delay=10p

* d_cosim loses the output changes of the first of two input events that land
* in one analog time step. The whole-macro benches therefore change their pins
* only while clk is high, when every latch is closed and no input event can move
* an output. A dac_bridge that put a breakpoint at every input event cured the
* loss but stopped the macro's transient with 'timestep too small'.

* ------------------------------------------------------------------------------
* Output cell delays
* ------------------------------------------------------------------------------

* Slow Liberty corner (1.08 V, 125 C), entry at input slew 0.0966 ns and load
* 0.0234 pF, used at every corner.

* sg13g2_lgcp_1, CLK to GCLK
.model kemram_ctrl_strobe d_buffer rise_delay=0.2559n fall_delay=0.2243n input_load=1f

* row, col and wdata move when clk falls and their latches open. Synthesis
* gates the latches with sg13g2_a21oi_1 (B1 to Y, 0.3089 ns rising) in front of
* sg13g2_dlhq_1 (GATE to Q, 0.3773 ns rising and 0.3845 ns falling).
.model kemram_ctrl_latch  d_buffer rise_delay=0.6862n fall_delay=0.6934n input_load=1f

Actrl_pre_n     ctrl_pre_n_z     ctrl_pre_n     kemram_ctrl_strobe
Actrl_wl_en     ctrl_wl_en_z     ctrl_wl_en     kemram_ctrl_strobe
Actrl_we_en     ctrl_we_en_z     ctrl_we_en     kemram_ctrl_strobe
Actrl_se_launch ctrl_se_launch_z ctrl_se_launch kemram_ctrl_strobe

Actrl_row3      ctrl_row3_z      ctrl_row3      kemram_ctrl_latch
Actrl_row2      ctrl_row2_z      ctrl_row2      kemram_ctrl_latch
Actrl_row1      ctrl_row1_z      ctrl_row1      kemram_ctrl_latch
Actrl_row0      ctrl_row0_z      ctrl_row0      kemram_ctrl_latch
Actrl_col       ctrl_col_z       ctrl_col       kemram_ctrl_latch
Actrl_wdata7    ctrl_wdata7_z    ctrl_wdata7    kemram_ctrl_latch
Actrl_wdata6    ctrl_wdata6_z    ctrl_wdata6    kemram_ctrl_latch
Actrl_wdata5    ctrl_wdata5_z    ctrl_wdata5    kemram_ctrl_latch
Actrl_wdata4    ctrl_wdata4_z    ctrl_wdata4    kemram_ctrl_latch
Actrl_wdata3    ctrl_wdata3_z    ctrl_wdata3    kemram_ctrl_latch
Actrl_wdata2    ctrl_wdata2_z    ctrl_wdata2    kemram_ctrl_latch
Actrl_wdata1    ctrl_wdata1_z    ctrl_wdata1    kemram_ctrl_latch
Actrl_wdata0    ctrl_wdata0_z    ctrl_wdata0    kemram_ctrl_latch

* ------------------------------------------------------------------------------
* Output bridges
* ------------------------------------------------------------------------------

Actrl_dac [ctrl_pre_n ctrl_row3 ctrl_row2 ctrl_row1 ctrl_row0 ctrl_col
+          ctrl_wl_en ctrl_we_en
+          ctrl_wdata7 ctrl_wdata6 ctrl_wdata5 ctrl_wdata4
+          ctrl_wdata3 ctrl_wdata2 ctrl_wdata1 ctrl_wdata0 ctrl_se_launch]
+         [pre_n_c row3_c row2_c row1_c row0_c col_c
+          wl_en_c we_en_c
+          wdata7_c wdata6_c wdata5_c wdata4_c
+          wdata3_c wdata2_c wdata1_c wdata0_c se_launch_c]
+         kemram_ctrl_dac

.model kemram_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+      input_load=1f t_rise=50p t_fall=50p
