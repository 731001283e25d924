# Error amplifier sizing problem

from pathlib import Path

import numpy as np

from sizing import measure as meas
from sizing.cbd import Parameter, Requirement

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design"

# Search space: the amplifier's sizes and the two loop capacitors of the post-regulator
params = [
    Parameter("w_in", 2.0, 40.0, 10.0, log=True, subckt="ea"),
    Parameter("l_in", 0.5, 4.0, 2.0, log=True, subckt="ea"),
    Parameter("w_ld", 1.0, 10.0, 4.0, log=True, subckt="ea"),
    Parameter("l_ld", 1.0, 8.0, 4.0, log=True, subckt="ea"),
    Parameter("w_t", 2.0, 12.0, 8.0, subckt="ea"),
    Parameter("w_p2", 4.0, 24.0, 12.0, subckt="ea"),
    Parameter("cc", 2.0, 20.0, 5.0, log=True, subckt="ea"),
    Parameter("rz", 10.0, 300.0, 80.0, log=True, subckt="ea"),
    Parameter("c_gate", 5.0, 20.0, 10.0, subckt="postreg"),
    Parameter("c_ff", 1.0, 10.0, 4.0, log=True, subckt="postreg"),
]

# Design targets, with margin over the specification's rows
requirements = [
    Requirement("pm_100u", "at least", 55.0, norm=10.0),
    Requirement("pm_0u", "at least", 55.0, norm=10.0),
    Requirement("gm_100u", "at least", 10.0, norm=5.0),
    Requirement("gm_0u", "at least", 10.0, norm=5.0),
    Requirement("gain_100u", "at least", 60.0, norm=10.0),
    Requirement("error_mv", "at most", 28.0, norm=10.0),
    Requirement("psr_10m", "at least", 30.0, norm=5.0),
    Requirement("psr_20m", "at least", 30.0, norm=5.0),
    Requirement("settle_us", "at most", 8.0, norm=2.0),
    Requirement("overshoot_pct", "at most", 1.0, norm=1.0),
    Requirement("sat_margin_v", "at least", 0.0, norm=0.1),
    Requirement("iq_ua", "at most", 30.0, norm=5.0),
    Requirement("area", "at most", 30000.0, norm=10000.0),
]

# Pump model for the core bench: output resistance and the regulator's own current
RPUMP = 1.2e3
VOUT = 2.8
EN_RISE = 0.5e-6
TRAN_STOP = 14e-6

deck = f"""* Regulator core in its loop, four copies
.include {DESIGN}/regctl.spice
.include {DESIGN}/regcore.spice
.include {DESIGN}/ea.spice
.include {DESIGN}/postreg.spice
.param vref=1.2 ibias=1e-5

* shared supplies
Vvdd vdd 0 {{vdd}}
Venh en_on 0 {{vdd}}
Venp en_step 0 pwl(0 0 {EN_RISE} 0 {EN_RISE + 0.5e-9} {{vdd}})

* copies a (100 uA) and b (no load): loop gain, VPUMP behind the pump's resistance
Vpump vpump 0 {{2*vdd}}
Rpump_a vpump vpump_a {RPUMP}
XRES_a vpump_a 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
Rpump_b vpump vpump_b {RPUMP}
XRES_b vpump_b 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
.subckt corecopy vpump vdd en vreg vsense iload=0
Vref vref_s 0 {{vref}}
Rref vref_s vref 10k
Ibias 0 ibias {{ibias}}
Rbias ibias 0 10meg
Ren en en_in 1k
XCTL vpump 0 vdd en_in en_in 0 ibias vref vreg vrefss ibea ibrep ibpg enh dish vok disv loss regctl
XDUT vpump 0 vdd vrefss ibea ibrep enh dish vok disv vreg vsense pgtap regcore
XCL vreg 0 sky130_fd_pr__cap_mim_m3_1 w=316.2 l=316.2
Rload vreg 0 {{{VOUT}/max(iload,1e-12)}}
XMPG ibpg ibpg vpump vpump sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
.ends corecopy
XA vpump_a vdd en_on vreg_a vsense_a corecopy iload=1e-4
Vprobe_a vsense_a vreg_a dc 0 ac 0
Iprobe_a 0 vsense_a dc 0 ac 0
XB vpump_b vdd en_on vreg_b vsense_b corecopy iload=0
Vprobe_b vsense_b vreg_b dc 0 ac 0
Iprobe_b 0 vsense_b dc 0 ac 0

* copies e (100 uA) and f (no load) at the lowest VPUMP of the headroom budget, g and h at 2 VDD:
* DC error, and rejection with the ripple injected at the VPUMP node itself
Vpe vpump_e 0 dc {{2*vdd-0.29}} ac 1
XE vpump_e vdd en_on vreg_e vreg_e corecopy iload=1e-4
XF vpump_e vdd en_on vreg_f vreg_f corecopy iload=0
Vpg vpump_g 0 dc {{2*vdd}}
XG vpump_g vdd en_on vreg_g vreg_g corecopy iload=1e-4
XH vpump_g vdd en_on vreg_h vreg_h corecopy iload=0

* copies c (100 uA) and d (no load): start-up from EN, VPUMP behind the pump's resistance
Vpsrc vpsrc 0 {{2*vdd}}
Rpump_c vpsrc vpump_c {RPUMP}
XRES_c vpump_c 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
XC vpump_c vdd en_step vreg_c vreg_c corecopy iload=1e-4
Rpump_d vpsrc vpump_d {RPUMP}
XRES_d vpump_d 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
XD vpump_d vdd en_step vreg_d vreg_d corecopy iload=0
"""

_EA = "xa.xdut.xea"
_DEV = {
    "tail": f"@m.{_EA}.xmt.msky130_fd_pr__pfet_g5v0d10v5",
    "load2": f"@m.{_EA}.xmp2.msky130_fd_pr__pfet_g5v0d10v5",
    "stage2": f"@m.{_EA}.xm2.msky130_fd_pr__nfet_g5v0d10v5",
    "bias": f"@m.{_EA}.xmb.msky130_fd_pr__pfet_g5v0d10v5",
}


def _op_commands():
    # drop the previous evaluation's plots so a long run does not grow
    lines = ["destroy all", "op"]
    lines.append("let vout_a = v(vreg_a)")
    lines.append("let vout_b = v(vreg_b)")
    for copy in "efgh":
        lines.append(f"let err_{copy} = abs(v(vreg_{copy}) - {VOUT})*1000")
    for key in ("tail", "load2", "stage2"):
        lines.append(f"let sat_{key} = abs({_DEV[key]}[vds]) - abs({_DEV[key]}[vdsat])")
    lines.append(f"let iq_amp = abs({_DEV['bias']}[id]) + abs({_DEV['tail']}[id]) + abs({_DEV['load2']}[id])")
    lines.append("print vout_a vout_b err_e err_f err_g err_h sat_tail sat_load2 sat_stage2 iq_amp")
    return lines


def _loop_commands():
    # Tian's method: one run with voltage injection, one with current injection
    return [
        "alter @vprobe_a[acmag] = 1",
        "alter @vprobe_b[acmag] = 1",
        "alter @iprobe_a[acmag] = 0",
        "alter @iprobe_b[acmag] = 0",
        "ac dec 10 1 100meg",
        "wrdata loop_v.txt v(vreg_a) v(vsense_a) i(vprobe_a) v(vreg_b) v(vsense_b) i(vprobe_b)",
        "alter @vprobe_a[acmag] = 0",
        "alter @vprobe_b[acmag] = 0",
        "alter @iprobe_a[acmag] = 1",
        "alter @iprobe_b[acmag] = 1",
        "ac dec 10 1 100meg",
        "wrdata loop_i.txt v(vreg_a) v(vreg_b)",
        "alter @iprobe_a[acmag] = 0",
        "alter @iprobe_b[acmag] = 0",
    ]


def _psr_commands():
    return [
        "ac dec 20 1meg 30meg",
        "meas ac psr_a_10m find vdb(vreg_e) at=10meg",
        "meas ac psr_a_20m find vdb(vreg_e) at=20meg",
    ]


def _startup_commands():
    return [
        f"tran 50n {TRAN_STOP}",
        "wrdata startup.txt v(vreg_c) v(vreg_d)",
    ]


commands = _op_commands() + _loop_commands() + _psr_commands() + _startup_commands()


def _loop_gain(vx, vy, current, vx2):
    # Tian's combination of the two injections into the true loop gain
    k = -vx / vy
    z1 = vx2 * (1 + k)
    z2 = vy / current
    ratio = z1 / z2
    return (k - ratio) / (1 + ratio)


def _read(folder, name, count):
    return meas.read_wrdata(Path(folder) / name, count, complex_values=True)


def _margins(freq, loop):
    # Past the sweep's top the phase has not reached -180 deg, so the margin is at least |T| there
    pm = meas.phase_margin(freq, loop)
    gm = meas.gain_margin(freq, loop, missing=-float(meas.magnitude_db(loop[-1:])[0]))
    return pm, gm, meas.unity_gain_frequency(freq, loop)


def _settling(time, wave, final):
    # A start that has not settled by the end of the run counts as the whole run
    try:
        return meas.settling_time(time, wave, EN_RISE, 0.02, final=final)
    except meas.MeasureError:
        return TRAN_STOP


def measure(folder, printed):
    figures = {}

    # operating point
    vout_a = meas.require(printed, "vout_a")
    vout_b = meas.require(printed, "vout_b")
    figures["sat_margin_v"] = min(meas.require(printed, f"sat_{key}") for key in ("tail", "load2", "stage2"))
    figures["iq_ua"] = meas.require(printed, "iq_amp") * 1e6

    # loop gain at both loads
    freq, (vx_a, vy_a, probe_a, vx_b, vy_b, probe_b) = _read(folder, "loop_v.txt", 6)
    i_a, i_b = -probe_a, -probe_b
    freq2, (vx2_a, vx2_b) = _read(folder, "loop_i.txt", 2)
    if len(freq2) != len(freq) or not np.allclose(freq, freq2):
        raise meas.MeasureError("the two loop-gain runs have different frequencies")
    for tag, loop in (("100u", _loop_gain(vx_a, vy_a, i_a, vx2_a)), ("0u", _loop_gain(vx_b, vy_b, i_b, vx2_b))):
        pm, gm, ugf = _margins(freq, loop)
        figures[f"pm_{tag}"] = pm
        figures[f"gm_{tag}"] = gm
        figures[f"ugf_{tag}_khz"] = ugf / 1e3
        if tag == "100u":
            figures["gain_100u"] = meas.dc_gain_db(freq, loop)

    # rejection of VPUMP, injected at the node
    figures["psr_10m"] = -meas.require(printed, "psr_a_10m")
    figures["psr_20m"] = -meas.require(printed, "psr_a_20m")

    # output error, nominal and both VPUMP ends
    figures["error_mv"] = max(
        abs(vout_a - VOUT) * 1e3,
        abs(vout_b - VOUT) * 1e3,
        *(meas.require(printed, f"err_{copy}") for copy in "efgh"),
    )

    # start-up from EN at both loads
    time, waves = meas.read_wrdata(Path(folder) / "startup.txt", 2)
    settle = []
    overshoot = []
    for wave in waves:
        final = meas.window_mean(time, wave, TRAN_STOP - 1e-6, TRAN_STOP)
        settle.append(_settling(time, wave, final))
        overshoot.append(meas.overshoot_pct(time, wave, EN_RISE, final=final))
    figures["settle_us"] = max(settle) * 1e6
    figures["overshoot_pct"] = max(overshoot)
    return figures



def area(values):
    """Gate, capacitor and resistor area in um2 of what the search sizes."""
    gates = 4 * values["w_in"] * values["l_in"]
    gates += 2 * values["w_ld"] * values["l_ld"]
    gates += 2 * values["w_ld"] * values["w_p2"] / values["w_t"] * values["l_ld"]
    gates += (2 + values["w_t"] + values["w_p2"]) * 4.0
    capacitors = (values["cc"] + values["c_gate"] + values["c_ff"]) * 500.0
    resistors = values["rz"] * 1e3 / 325.0 * 0.69 * 0.69 * 3
    return gates + capacitors + resistors
