Regulator core operating points for the model

.include @HEADER@
.include @NETLIST@

* supplies and inputs
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vpump vp_s 0 {2*vdd}
Rpump vp_s vpump 1.2k
XCRES vpump 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
Ven en_s 0 {vdd}
Ren en_s en 1k
Vtest test 0 0
Vref vref_s 0 {vref}
Rref vref_s vref 10k
Ibias 0 ibias {ibias}
Rbias ibias 0 10meg

* regulator control and core, meters in the divider, the load and the comparator's bias diode
* FULL is tied to EN, since the pump here is a source at full strength
XCTL vpump 0 vdd en en test ibias vref vreg vrefss ibea ibrep ibpg enh dish vok disv loss regctl
XDUT vpump 0 vdd vrefss ibea ibrep enh dish vok disv vreg vsense pgtap regcore
Vsense vreg vsense 0
XCL vreg 0 sky130_fd_pr__cap_mim_m3_1 w=316.2 l=316.2
Rload vreg load 1e12
Vload load 0 0
Vdiode vpump diode 0
XMPG ibpg ibpg diode diode sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

* a second regulator control with EN low, its discharge switches held at VDD
XOFF off_vpump 0 vdd 0 0 0 0 0 off_vreg off_vrefss off_ibea off_ibrep off_ibpg off_enh off_dish off_vok off_disv off_loss regctl
Voffpump off_vpump 0 {vdd}
Voffreg off_vreg 0 {vdd}

* the reservoir's and the load's capacitors alone, for their capacitance at this corner
XCMRES cres 0 sky130_fd_pr__cap_mim_m3_1 w=@RES_W@ l=@RES_L@
Vcres cres 0 dc 0 ac 1
XCMLOAD cload 0 sky130_fd_pr__cap_mim_m3_1 w=316.2 l=316.2
Vcload cload 0 dc 0 ac 1

.control
* no load
op
let vout_0 = v(vreg)
let pgtap_0 = v(pgtap)
let draw_0 = -i(vpump)
let diode_0 = i(vdiode)
let divider_0 = i(vsense)
let vpump_0 = v(vpump)
let off_vpump_current = -i(voffpump)
let off_vreg_current = -i(voffreg)
print vout_0
print pgtap_0
print draw_0
print diode_0
print divider_0
print vpump_0
print off_vpump_current
print off_vreg_current

* the row's load
alter rload = @RLOAD@
op
let vout_1 = v(vreg)
let pgtap_1 = v(pgtap)
let draw_1 = -i(vpump)
let diode_1 = i(vdiode)
let load_1 = i(vload)
print vout_1
print pgtap_1
print draw_1
print diode_1
print load_1

* the row's load with TEST high, for the test load's current
let test_level = v(vdd_s)
alter vtest = $&test_level
op
let draw_test = -i(vpump)
print draw_test
alter vtest = 0

* the row's load with a lower reference, for the gain from VREF
alter vref = @VREF_LOW@
op
let vout_2 = v(vreg)
print vout_2

* capacitors
ac lin 1 1meg 1meg
let cres_f = abs(imag(i(vcres))) / (2*pi*1e6)
let cload_f = abs(imag(i(vcload))) / (2*pi*1e6)
print cres_f
print cload_f
echo "core_done = 1"
.endc
.end
