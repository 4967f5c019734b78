* ------------------------------------------------------------------------------
* minrot.spice           minrot top level, core, dividers and logic
* ------------------------------------------------------------------------------

.subckt minrot ref clk_out rst_n start target_code0 target_code1 target_code2
+ target_code3 target_code4 locked cal_fail vdd vss

* ---- analog core ---------------------------------------------------------------
xcore    ref clk_out enable watch preset code0 code1 code2 code3 code4 phase
+        band0 band1 band2 icp_scale0 icp_scale1 icp_scale2 preset_sel0
+        preset_sel1 preset_sel2 pair_error phi0 phi180 ref_r vdd vss   minrot_core

* ---- logic clocks ----------------------------------------------------------------
xrefdiv  ref_r clk_ref4 phase vdd vss                                  clkdiv4
xfbdiv   phi0  clk_fb4  phase_fb vdd vss                               clkdiv4
* An inverter the size of clkdiv4's input stage hangs on phi180, so that Phi0
* and Phi180 stay equally loaded and the lock position keeps its symmetry.
xmndummy dummy phi180 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xmpdummy dummy phi180 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+        ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
* estimated wire loads, 60 um of met2 from each divider to the logic
cwclkr4  clk_ref4 vss 9f
cwclkf4  clk_fb4  vss 9f
cwphase  phase    vss 9f

* ---- logic -----------------------------------------------------------------------
* The inputs of minrot_logic in port order, vectors most significant bit first,
* as the Icarus shim packs them.
aadc     [clk_ref4 clk_fb4 rst_n start target_code4 target_code3 target_code2
+         target_code1 target_code0 pair_error]
+        [d_clk_ref4 d_clk_fb4 d_rst_n d_start d_target4 d_target3 d_target2
+         d_target1 d_target0 d_pair_error]                            logic_in
alogic   [d_clk_ref4 d_clk_fb4 d_rst_n d_start d_target4 d_target3 d_target2
+         d_target1 d_target0 d_pair_error]
+        [d_band2 d_band1 d_band0 d_preset d_preset_sel2 d_preset_sel1
+         d_preset_sel0 d_icp_scale2 d_icp_scale1 d_icp_scale0 d_enable d_watch
+         d_code4 d_code3 d_code2 d_code1 d_code0 d_locked d_cal_fail]   logic
adac     [d_band2 d_band1 d_band0 d_preset d_preset_sel2 d_preset_sel1
+         d_preset_sel0 d_icp_scale2 d_icp_scale1 d_icp_scale0 d_enable d_watch
+         d_code4 d_code3 d_code2 d_code1 d_code0 d_locked d_cal_fail]
+        [s_band2 s_band1 s_band0 s_preset s_preset_sel2 s_preset_sel1
+         s_preset_sel0 s_icp_scale2 s_icp_scale1 s_icp_scale0 s_enable s_watch
+         s_code4 s_code3 s_code2 s_code1 s_code0 s_locked s_cal_fail]   logic_out

* The program (build/logic/minrot_logic.vvp from the Makefile) is loaded from
* the folder that ngspice runs in, so a deck's folder holds a copy. The output
* delay stands for a flop's clock to output at tt, in place of the 1 ns default.
.model logic     d_cosim    simulation="ivlng" sim_args=["minrot_logic.vvp"]
+                           delay=300p
.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
+                           rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                           t_rise=100p t_fall=100p input_load=1f

* output impedance of the logic's driving gates
rdband0  s_band0       band0       1k
rdband1  s_band1       band1       1k
rdband2  s_band2       band2       1k
rdpre    s_preset      preset      1k
rdsel0   s_preset_sel0 preset_sel0 1k
rdsel1   s_preset_sel1 preset_sel1 1k
rdsel2   s_preset_sel2 preset_sel2 1k
rdicp0   s_icp_scale0  icp_scale0  1k
rdicp1   s_icp_scale1  icp_scale1  1k
rdicp2   s_icp_scale2  icp_scale2  1k
rden     s_enable      enable      1k
rdwatch  s_watch       watch       1k
rdcode0  s_code0       code0       1k
rdcode1  s_code1       code1       1k
rdcode2  s_code2       code2       1k
rdcode3  s_code3       code3       1k
rdcode4  s_code4       code4       1k
rdlock   s_locked      locked      1k
rdfail   s_cal_fail    cal_fail    1k

* estimated input loads of the logic's receiving gates with their wires
cwrstn   rst_n        vss 5f
cwstart  start        vss 5f
cwtc0    target_code0 vss 5f
cwtc1    target_code1 vss 5f
cwtc2    target_code2 vss 5f
cwtc3    target_code3 vss 5f
cwtc4    target_code4 vss 5f
cwpair   pair_error   vss 5f

.ends minrot
