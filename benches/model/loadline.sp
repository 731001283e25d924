Doubler load line for the model

.include @HEADER@
.include @NETLIST@

* supply and inputs
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vclock clock_source 0 pulse(0 {vdd} 0 0.5n 0.5n @CLOCK_HIGH@ @CLOCK_PERIOD@)
Rclock clock_source clk 1k
Venable enable_source 0 pwl(0 0 @ENABLE@ 0 @ENABLE_END@ {vdd})
Renable enable_source en 1k

* clock generator, doubler and load
Xclock vdd 0 clk en 0 bp1 bp2 full clkgen
Xpump vdd 0 bp1 bp2 vpump doubler
Rload vpump 0 @RLOAD@

* start discharged, as the whole circuit does after EN low
.ic v(vpump)=0 v(xpump.top1)=0 v(xpump.top2)=0 v(xpump.well1)=0 v(xpump.well2)=0

.control
save v(vpump) v(full) v(en) v(clk) v(@MEDIUM@)
tran 0.5n @STOP@ 0 1n
wrdata loadline.txt v(vpump) v(full) v(en) v(clk) v(@MEDIUM@)
echo "loadline_done = 1"
.endc
.end
