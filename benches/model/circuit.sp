Whole circuit from EN, transistor reference for the model

.include @HEADER@
.include @NETLIST@
.include @TOP@

* supplies and inputs, each through its source impedance
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vclk clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n @CLOCK_HIGH@ @CLOCK_PERIOD@)
Rclk clk_s clk 1k
Ven en_s 0 pwl(0 0 @ENABLE@ 0 @ENABLE_END@ {vdd})
Ren en_s en 1k
Vtest test 0 0
Vref vref_s 0 {vref}
Rref vref_s vref 10k
Ibias 0 ibias {ibias}
Rbias ibias 0 10meg

* the IP and its load
XJARS vdd 0 clk en test vref ibias vreg pg jars
XCL vreg 0 sky130_fd_pr__cap_mim_m3_1 w=316.2 l=316.2
Rload vreg 0 {2.8/max(iload,1e-12)}
Cpg pg 0 10f

.control
save v(xjars.vpump) v(vreg) v(pg)
tran 0.5n @STOP@ 0 1n
wrdata circuit.txt v(xjars.vpump) v(vreg) v(pg)
echo "circuit_done = 1"
.endc
.end
