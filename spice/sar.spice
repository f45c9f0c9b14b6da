* sarlogic, the d_cosim wrapper of the offset-calibration logic: rtl/sar.sv,
* compiled by `make rtl` to build/rtl/sar.vvp, run by ngspice's d_cosim through
* Icarus (ivlng), with the kit's standard cells at its analog pins.
*
* d_cosim with ivlng maps the module's ports in declaration order: the input
* vector lists the Verilog inputs (clk, cal, cmp), the output vector the
* outputs (dac[5:0], half, done, swp, cclk), a bus most significant bit first. The
* time unit of the module's `timescale (1 ns / 1 ps) sets the co-simulation
* tick. Verilog inputs start at 0; outputs are x until CAL has been low for
* four cycles (dac_bridge drives x at VDD/2).
*
* Bridges: adc_bridge thresholds at VDD/2, 10 ps delays; d_cosim output delay
* 10 ps; dac_bridge 50 ps edges (XSPICE defaults are 1 ns). The real edges at
* the pins come from the standard cells that follow the bridges.

.subckt sarlogic CLK CAL Q D0 D1 D2 D3 D4 D5 DH DB0 DB1 DB2 DB3 DB4 DB5 DBH DONE SWP CCLK
+ VDD VSS

* Inputs: each pin sees one standard-cell input, as it would in the netlist
* that the flow builds.
xiclk clk_b CLK VDD VSS sg13g2_buf_1
xical cal_b CAL VDD VSS sg13g2_buf_1
xiq   q_b   Q   VDD VSS sg13g2_buf_1

ain [%vd(clk_b VSS) %vd(cal_b VSS) %vd(q_b VSS)] [dclk dcal dq] sar_in
.model sar_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

asar [dclk dcal dq] [dd5 dd4 dd3 dd2 dd1 dd0 ddh ddone dswp dcclk] sar_rtl
.model sar_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar.vvp"] delay=10p

aout [dd5 dd4 dd3 dd2 dd1 dd0 ddh ddone dswp dcclk]
+ [%vd(a5 VSS) %vd(a4 VSS) %vd(a3 VSS) %vd(a2 VSS) %vd(a1 VSS) %vd(a0 VSS)
+  %vd(ah VSS) %vd(adone VSS) %vd(aswp VSS) %vd(acclk VSS)] sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

* Outputs: D through a buffer, DB through an inverter of the same bit, so the
* IDAC's steering pairs get full CMOS levels in both senses; the half bit the
* same way (DH, DBH).
xod0 D0 a0 VDD VSS sg13g2_buf_1
xod1 D1 a1 VDD VSS sg13g2_buf_1
xod2 D2 a2 VDD VSS sg13g2_buf_1
xod3 D3 a3 VDD VSS sg13g2_buf_1
xod4 D4 a4 VDD VSS sg13g2_buf_1
xod5 D5 a5 VDD VSS sg13g2_buf_1
xodh DH ah VDD VSS sg13g2_buf_1
xob0 DB0 a0 VDD VSS sg13g2_inv_1
xob1 DB1 a1 VDD VSS sg13g2_inv_1
xob2 DB2 a2 VDD VSS sg13g2_inv_1
xob3 DB3 a3 VDD VSS sg13g2_inv_1
xob4 DB4 a4 VDD VSS sg13g2_inv_1
xob5 DB5 a5 VDD VSS sg13g2_inv_1
xobh DBH ah VDD VSS sg13g2_inv_1
xoswp  SWP  aswp  VDD VSS sg13g2_buf_1
* CCLK drives the comparator's latch and preamp clock gates: a stronger buffer.
xocclk CCLK acclk VDD VSS sg13g2_buf_2
* DONE leaves the IP: a stronger buffer for the pin.
xodone DONE adone VDD VSS sg13g2_buf_2

.ends sarlogic
