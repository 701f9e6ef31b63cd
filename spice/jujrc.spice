* ------------------------------------------------------------------------------
* jujrc.spice  top cell of the jujrc RC oscillator
* ------------------------------------------------------------------------------

.subckt jujrc vdd vss vref en range trim4 trim3 trim2 trim1 trim0 clk

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

* The latch holds the core on after en falls until clk is low, and holds
* range while en is low, so the bias cells take core_en and core_range.
xota   vdd vss core_en vdiv fb gate jujrc_ota
xvtoi  vdd vss core_en core_range vref gate fb vdiv trim4 trim3 trim2 trim1 trim0 vbp vbc vbpsw
+      vbpsw_high jujrc_vtoi
xramp  vdd vss core_range vbpsw vbc run_a run_b pu_a_n pu_b_n rst_a rst_b vbpsw_high ramp_a ramp_b
+      jujrc_ramp
xcompa vdd vss core_en vbp core_range vref ramp_a trip_a jujrc_comp
xcompb vdd vss core_en vbp core_range vref ramp_b trip_b jujrc_comp
xlatch vdd vss en range vbp vbc trip_a trip_b run_a run_b pu_a_n pu_b_n rst_a rst_b clk
+      core_en core_range jujrc_latch

* ------------------------------------------------------------------------------
* Wire estimates between cells, 10 fF a net
* ------------------------------------------------------------------------------

cwire_vref   vref   vss 10f
cwire_en     en     vss 10f
cwire_range  range  vss 10f
cwire_core_en core_en vss 10f
cwire_core_range core_range vss 10f
cwire_vdiv   vdiv   vss 10f
cwire_fb     fb     vss 10f
cwire_gate   gate   vss 10f
cwire_vbp    vbp    vss 10f
cwire_vbc    vbc    vss 10f
cwire_vbpsw  vbpsw  vss 10f
cwire_vbpsw_high vbpsw_high vss 10f
cwire_run_a  run_a  vss 10f
cwire_run_b  run_b  vss 10f
cwire_pu_a_n pu_a_n vss 10f
cwire_pu_b_n pu_b_n vss 10f
cwire_rst_a  rst_a  vss 10f
cwire_rst_b  rst_b  vss 10f
cwire_ramp_a ramp_a vss 10f
cwire_ramp_b ramp_b vss 10f
cwire_trip_a trip_a vss 10f
cwire_trip_b trip_b vss 10f

.ends jujrc
