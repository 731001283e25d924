# Demo sizing problem: mirror-biased gain stage

from pathlib import Path

from sizing.cbd import Parameter, Requirement
from sizing.measure import dc_gain_db, read_wrdata, require

deck = """
.subckt demo_stage vdd out bias gate gnd wn=2 lr=60
XM1 bias bias gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 out gate gnd gnd sky130_fd_pr__nfet_01v8 w={wn} l=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XR1 vdd out gnd sky130_fd_pr__res_high_po w=0.35 l={lr}
.ends

Vdd vdd 0 {vdd}
Ib vdd bias {ibias}
Vac gate bias dc 0 ac 1
X1 vdd out bias gate 0 demo_stage
"""

fixed = {"ibias": 1.0e-5}

params = [
    Parameter("wn", lo=1.0, hi=16.0, init=2.0, log=True, subckt="demo_stage"),
    Parameter("lr", lo=10.0, hi=200.0, init=60.0, log=True, subckt="demo_stage"),
]

requirements = [
    Requirement("gain_db", "at least", 15.0, norm=1.0),
    Requirement("vout", "at least", 0.8, norm=0.1),
    Requirement("idd", "at most", 40e-6, norm=10e-6),
    Requirement("area", "at most", 60.0, norm=10.0, corners=["nom"]),
]

commands = [
    "op",
    "print v(out)",
    "let idd = -i(vdd)",
    "print idd",
    "ac dec 5 10 1e3",
    "wrdata ac.txt v(out)",
]

corners = ["nom", "c2_ss_vl_th", "c8_ff_vh_th", "c13_fs_vl_tl"]

tradeoff = 0.01


def measure(folder, printed):
    freq, (response,) = read_wrdata(Path(folder) / "ac.txt", 1, complex_values=True)
    return {
        "vout": require(printed, "v(out)"),
        "idd": require(printed, "idd"),
        "gain_db": dc_gain_db(freq, response),
    }


def area(values):
    """Gate area of the output device plus the load resistor's body, in um2."""
    return values["wn"] * 1.0 + 0.35 * values["lr"]
