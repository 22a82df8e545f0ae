#!/usr/bin/env python3
"""The model bench: characterises the blocks on the search path and the
sense latch's threshold at the corner being judged (characterise), writes the
real-number model's parameters, runs the model's search in Icarus and prints
its search time. At tt and ss it also runs the transistor slice's search and
prints the model's error against it, case by case, with the stage times of
both. model_boundary finds the weakest compare stack that the model still
reads as a miss.

    python3 bench/model.py            run by signoff, in $SIGNOFF_DIR
    python3 bench/model.py --figures LINES CONTROL THRESHOLD_MISSING THRESHOLD_MATCHING
                                      parameters from saved logs
    python3 bench/model.py --boundary PARAMETERS_TXT FOLDER [ENTRY BIT STORED]
                                      the weak-stack boundary of a run's parameters

Every block deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the drawn
core is simulated extracted. A failed simulation or a missing value exits
non-zero and prints no figure."""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))

from gen_netlists import (ACCESS_L, ACCESS_W, BITS, COMPARE_L, COMPARE_W,  # noqa: E402
                          DATA_DRAIN, ENTRIES, WIRE_FF, nfet, wrap)
import measure  # noqa: E402
import offset_pair  # noqa: E402

SOURCE_OHM = 500
EDGE_PS = 80
RESTORED_MV = 20  # a line counts as precharged within this of vdd
# The kit load devices have their bodies on vss, which must be ground here.
GROUND_TIE = "vvss vss 0 0"
SIMULATION_LIMIT_S = 1800
# the critical latch's inner drains, by their names in the core's extraction
LATCH_DRAINS = ("xcore.xslice_dp", "xcore.xslice_dn")
START_V = 0.05


class ModelError(Exception):
    pass


# LINES DECK: a one-bit miss's line and its current

def wire(net, kind):
    return f"cw_{net} {net} 0 {WIRE_FF[kind]}f"


def word(name, ml, bitline="bl"):
    nets = ["vdd", "0", "0", ml]
    for bit in range(BITS):
        nets += [bitline] * 4 + [f"sl{bit}", f"slb{bit}"]
    return wrap(nets + ["tcam_word"], name)


def stored(instance, bits):
    """.ic values for a word; bits[b] is '0' or '1' (cell encoding of the plan)."""
    out = []
    for bit, value in enumerate(bits):
        qa, qb = ("{vdd}", "0") if value == "0" else ("0", "{vdd}")
        flip = {"{vdd}": "0", "0": "{vdd}"}
        cell = f"v({instance}.xcell{bit}"
        out += [f"{cell}.qa)={qa}", f"{cell}.qan)={flip[qa]}",
                f"{cell}.qb)={qb}", f"{cell}.qbn)={flip[qb]}"]
    return out


def lines_deck(header, netlist):
    """Two words on shared search lines, both driven from one eval edge: a
    one-bit miss on a free match line, and the same word on a line held at
    vdd, whose current is the one-bit miss current."""
    out = ["TCAM model: match lines at one corner",
           f".include {header}", f".include {netlist}",
           f".include {ROOT}/spice/tcam_word.spice", "",
           "* SUPPLY, EVAL AND PRECHARGE",
           "vvdd vdd 0 {vdd}", GROUND_TIE,
           f"veval eval_drive 0 pwl(0 0 1.0n 0 {1 + EDGE_PS / 1000:.3f}n {{vdd}})",
           f"reval eval_drive eval {SOURCE_OHM}", wire("eval", "eval"),
           "* pre_n rises before eval, as from the control",
           "vpre pre_drive 0 pwl(0 0 0.7n 0 0.78n {vdd})",
           f"rpre pre_drive pre_n {SOURCE_OHM}", wire("pre_n", "pre_n"),
           "vkey key_drive 0 0", f"rkey key_drive key {SOURCE_OHM}",
           "* the free line's sense amplifier is a load only, its other input at vdd",
           "vbl bl 0 {vdd}", "vsae sae_off 0 {vdd}", "vmlr ml_rest 0 {vdd}", "",
           "* SEARCH-LINE DRIVERS, KEY ALL 0 SO EVERY SLB RISES"]
    for bit in range(BITS):
        out.append(f"xsl{bit} vdd 0 key eval sl{bit} slb{bit} tcam_sldrv")
    out += ["* the replica's driver loads eval as in the macro",
            "xslr vdd 0 vdd eval rsl rslb tcam_sldrv",
            nfet("xload_rsl", "0", "rsl", "0", COMPARE_W, COMPARE_L, 2 * ENTRIES), wire("rsl", "sl"),
            "", "* COLUMN LOADS: 16 CELLS A LINE, 2 OF THEM REAL"]
    for bit in range(BITS):
        for line in (f"sl{bit}", f"slb{bit}"):
            out.append(nfet(f"xload_{line}", "0", line, "0", COMPARE_W, COMPARE_L, 2 * (ENTRIES - 2)))
            out.append(wire(line, "sl"))
    out += ["", "* WORDS",
            word("xwa", "mla"), word("xwh", "mlh"),
            "vhold mlh 0 {vdd}",
            "xprea vdd pre_n mla tcam_mlpre", "xsaa vdd 0 sae_off mla ml_rest outpa outna tcam_sa",
            wire("mla", "ml"), ""]
    ic = stored("xwa", "1" + "0" * (BITS - 1)) + stored("xwh", "1" + "0" * (BITS - 1))
    out.append(wrap(ic + ["v(mla)={vdd}"], ".ic"))
    out += [".csparam vdd_cs={vdd}", ".tran 10p 3n", "",
            ".control", "set num_threads=1",
            "save v(slb0) v(mla) i(vhold)", "run",
            "let half = vdd_cs/2",
            "meas tran t_sl when v(slb0)=half rise=1",
            "meas tran t_ml when v(mla)=half fall=1",
            "meas tran i_held avg i(vhold) from=t_sl to=t_ml",
            "let raw_vdd_v = vdd_cs",
            "let raw_sl_to_ml_half_ns = (t_ml - t_sl)*1e9",
            "let raw_i_miss_ua = -i_held*1e6"]
    for name in LINES_NAMES:
        out.append(f'echo "raw_{name} = $&raw_{name}"')
    out += ["rusage time", ".endc", ".end", ""]
    return "\n".join(out)


# CONTROL DECK: the search path from clk to match, with the real replica

def sense_row(name, ml, sae_n="sae_n"):
    """A sense amplifier on ml against rml, its output latch into 10 fF."""
    return [f"xsa{name} vdd 0 {sae_n} {ml} rml outp{name} outn{name} tcam_sa",
            f"xout{name} vdd 0 outp{name} outn{name} match{name} tcam_outlat",
            f"cmatch{name} match{name} 0 10f"]


def control_deck(header, netlist):
    """The control block with the search path that it drives, as in the
    slice: 17 search-line drivers on full column loads, the core with its
    replica on a column-loaded replica search line, 15 more entries' lines
    with their precharge, sense amplifier (with its input routes) and output
    latch, and 16 word-line and 16 write drivers. The core's entry has one real cell
    at bit 0 (stored 1) and the other 15 as loads, so it misses in cycle 1
    (key 0) and matches in cycle 3 (key bit 0 at 1); cycle 2 writes entry 0.
    Its output latch starts from the other state in each search."""
    ctrl_ports = (["vdd", "0", "clk", "se", "we"] + [f"addr{i}" for i in range(4)]
                  + [f"key{b}" for b in range(BITS)] + [f"wdata{b}" for b in range(BITS)]
                  + [f"wcare{b}" for b in range(BITS)]
                  + ["trip", "eval", "pre_n", "sae_n", "wpulse", "wen", "wen_n"]
                  + [f"addrl{i}" for i in range(4)] + [f"addrn{i}" for i in range(4)]
                  + [f"keyl{b}" for b in range(BITS)] + [f"wdatal{b}" for b in range(BITS)]
                  + [f"wcarel{b}" for b in range(BITS)] + ["tcam_ctrl"])
    out = ["TCAM model: control, search lines, replica, sense and output at one corner",
           f".include {header}", f".include {netlist}",
           f".include {ROOT}/spice/tcam_word.spice", ".param rml_wire=1", "",
           "* SUPPLY AND PINS",
           "vvdd vdd 0 {vdd}", GROUND_TIE,
           wrap(ctrl_ports, "xctrl"),
           f"vclk clk_drive 0 pulse(0 {{vdd}} 1.0n {EDGE_PS}p {EDGE_PS}p 2.420n 5.0n 3)",
           f"rclk clk_drive clk {SOURCE_OHM}",
           "* search at the first edge, write entry 0 at the second, search again at the third",
           "vse se_drive 0 pwl(0 {vdd} 5.5n {vdd} 5.58n 0 6.5n 0 6.58n {vdd})",
           f"rse se_drive se {SOURCE_OHM}",
           "vwe we_drive 0 pwl(0 0 5.5n 0 5.58n {vdd} 6.5n {vdd} 6.58n 0)",
           f"rwe we_drive we {SOURCE_OHM}",
           "vkey0 key0_drive 0 pwl(0 0 6.5n 0 6.58n {vdd})",
           f"rkey0 key0_drive key0 {SOURCE_OHM}",
           "vzero zero_drive 0 0"]
    pins = ([f"addr{i}" for i in range(4)] + [f"key{b}" for b in range(1, BITS)]
            + [f"wdata{b}" for b in range(BITS)] + [f"wcare{b}" for b in range(BITS)])
    out += [f"r{pin} zero_drive {pin} {SOURCE_OHM}" for pin in pins]
    out += ["", "* SEARCH-LINE DRIVERS ON FULL COLUMN LOADS"]
    for bit in range(BITS):
        out.append(f"xsl{bit} vdd 0 keyl{bit} eval sl{bit} slb{bit} tcam_sldrv")
        for line in (f"sl{bit}", f"slb{bit}"):
            real = 2 if bit == 0 else 1
            out.append(nfet(f"xload_{line}", "0", line, "0", COMPARE_W, COMPARE_L, 2 * (ENTRIES - real)))
            out.append(wire(line, "sl"))
    out += ["xslr vdd 0 vdd eval rsl rslb tcam_sldrv",
            "* a full column on the replica search line, less the replica's own finger",
            nfet("xload_rsl", "0", "rsl", "0", COMPARE_W, COMPARE_L, 2 * ENTRIES - 1),
            wire("rsl", "sl"), wire("eval", "eval"), wire("pre_n", "pre_n"), "",
            "* WORD-LINE AND WRITE DRIVERS"]
    for entry in range(ENTRIES):
        address = [f"addrl{i}" if entry >> i & 1 else f"addrn{i}" for i in range(4)]
        out.append(f"xwl{entry} vdd 0 {' '.join(address)} wpulse wl{entry} tcam_wldrv")
        out.append(nfet(f"xload_wl{entry}", "0", f"wl{entry}", "0", ACCESS_W, ACCESS_L, 4 * BITS))
        out.append(wire(f"wl{entry}", "wl"))
    for bit in range(BITS):
        lines_of_bit = [f"bla{bit}", f"blab{bit}", f"blb{bit}", f"blbb{bit}"]
        out.append(f"xwr{bit} vdd 0 wdatal{bit} wcarel{bit} wen wen_n {' '.join(lines_of_bit)} tcam_wrdrv")
        for line in lines_of_bit:
            out.append(nfet(f"xload_{line}", line, "0", "0", ACCESS_W, ACCESS_L, ENTRIES))
            out.append(wire(line, "bl"))
    out += [wire("wpulse", "wpulse"), wire("wen", "wen"), wire("wen_n", "wen")]
    out += [wire(f"addr{kind}{i}", "addr") for kind in ("l", "n") for i in range(4)]
    out += ["", "* CORE AND ITS ENTRY: ONE REAL CELL AT BIT 0, THE OTHER 15 AS LOADS",
            "xcore vdd vdd 0 pre_n rsl sae_n mlc mlc rml rml outpc outnc trip tcam_sense",
            "xcell vdd 0 0 vdd vdd vdd vdd sl0 slb0 mlc tcam_cell",
            nfet("xload_mlc", "mlc", "0", "0", COMPARE_W, COMPARE_L, 4 * (BITS - 1), DATA_DRAIN),
            wire("mlc", "ml"),
            "xoutc vdd 0 outpc outnc matchc tcam_outlat", "cmatchc matchc 0 10f", "",
            "* THE 15 OTHER ENTRIES ON RML: ENTRY 0 A WORD THAT MISSES IN EVERY BIT, WHOSE",
            "* PRECHARGE IS THE SLOWER, AND 14 PRECHARGED LINES THAT NO STACK DISCHARGES",
            word("xword0", "ml0", bitline="vdd")]
    for entry in range(ENTRIES - 1):
        out.append(f"xpre{entry} vdd pre_n ml{entry} tcam_mlpre")
        if entry > 0:
            out.append(nfet(f"xload_ml{entry}", f"ml{entry}", "0", "0", COMPARE_W, COMPARE_L, 4 * BITS,
                            DATA_DRAIN))
        out.append(wire(f"ml{entry}", "ml"))
        out += sense_row(str(entry), f"ml{entry}")
    out += [f"cw_rml rml 0 {{{WIRE_FF['rml']}e-15*rml_wire}}", wire("sae_n", "sae_n"), "",
            wrap(["v(xoutc.q)={vdd}", "v(xoutc.qn)=0", "v(xctrl.phase)=0", "v(xctrl.phase_n)={vdd}",
                  "v(xcell.qa)=0", "v(xcell.qan)={vdd}", "v(xcell.qb)={vdd}", "v(xcell.qbn)=0",
                  "v(mlc)={vdd}", "v(ml0)={vdd}", "v(rml)={vdd}"] + stored("xword0", "1" * BITS), ".ic"),
            ".csparam vdd_cs={vdd}", ".tran 10p 15.5n", "",
            ".control", "set num_threads=1",
            "save v(clk) v(sl0) v(slb0) v(rml) v(mlc) v(ml0) v(trip) v(sae_n) v(pre_n) v(matchc) v(wl0)",
            f"save v({LATCH_DRAINS[0]}) v({LATCH_DRAINS[1]})",
            "run",
            "* the critical latch starts once its inner drains are 50 mV above vss together",
            f"let drains = v({LATCH_DRAINS[0]}) + v({LATCH_DRAINS[1]})",
            "let half = vdd_cs/2",
            "let restored = vdd_cs - " + f"{RESTORED_MV / 1000}",
            "meas tran t_clk1 when v(clk)=half rise=1",
            "meas tran t_clk2 when v(clk)=half rise=2",
            "meas tran t_clk3 when v(clk)=half rise=3",
            "meas tran t_sl when v(slb0)=half rise=1",
            "meas tran t_sl3 when v(sl0)=half rise=1 td=t_clk3",
            "meas tran t_trip when v(trip)=half rise=1",
            "meas tran t_trip3 when v(trip)=half rise=1 td=t_clk3",
            "meas tran v_trip find v(rml) at=t_trip",
            "meas tran t_sae when v(sae_n)=half fall=1",
            "meas tran t_sae3 when v(sae_n)=half fall=1 td=t_clk3",
            f"meas tran t_start when drains={START_V} rise=1 td=t_trip",
            f"meas tran t_start3 when drains={START_V} rise=1 td=t_trip3",
            "meas tran v_rml_start3 find v(rml) at=t_start3",
            "meas tran t_miss when v(matchc)=half fall=1",
            "meas tran t_match when v(matchc)=half rise=1 td=t_clk3",
            "meas tran t_pre when v(pre_n)=half fall=1 td=t_sae",
            "meas tran t_rml_back when v(rml)=restored rise=1 td=t_pre",
            "meas tran t_mlc_back when v(mlc)=restored rise=1 td=t_pre",
            "meas tran t_ml0_back when v(ml0)=restored rise=1 td=t_pre",
            "meas tran t_wl_off when v(wl0)=half fall=1 td=t_clk2",
            "let raw_clk_to_sl_ns = (t_sl - t_clk1)*1e9",
            "let raw_clk_to_sl_match_ns = (t_sl3 - t_clk3)*1e9",
            "let raw_sl_to_trip_ns = (t_trip - t_sl)*1e9",
            "let raw_sl_to_trip_match_ns = (t_trip3 - t_sl3)*1e9",
            "let raw_v_trip_v = v_trip",
            "let raw_trip_to_sae_ns = (t_sae - t_trip)*1e9",
            "let raw_trip_to_sae_match_ns = (t_sae3 - t_trip3)*1e9",
            "let raw_sae_to_start_ns = (t_start - t_sae)*1e9",
            "let raw_sae_to_start_match_ns = (t_start3 - t_sae3)*1e9",
            "let raw_rml_at_start_match_v = v_rml_start3",
            "let raw_sae_to_miss_ns = (t_miss - t_sae)*1e9",
            "let raw_sae_to_match_ns = (t_match - t_sae3)*1e9",
            "let raw_sae_to_precharge_ns = (t_pre - t_sae)*1e9",
            "let raw_precharge_rml_ns = (t_rml_back - t_pre)*1e9",
            "let raw_precharge_mlc_ns = (t_mlc_back - t_pre)*1e9",
            "let raw_precharge_ml0_ns = (t_ml0_back - t_pre)*1e9",
            "let raw_clk_to_wl_off_ns = (t_wl_off - t_clk2)*1e9"]
    for name in CONTROL_NAMES:
        out.append(f'echo "raw_{name} = $&raw_{name}"')
    out += ["rusage time", ".endc", ".end", ""]
    return "\n".join(out)


# THRESHOLD DECKS: the offset deck without mismatch, released from rml as the
# critical latch starts in the full match, with the other 15 entries missing or matching

OFFSET_DECK = ROOT / "bench" / "offset.sp"
OTHERS = {"missing": 0, "matching": 1}


def offset_deck(header, netlist, release_v, others_match, header_text=""):
    """The offset deck on the core of netlist at the corner of header."""
    text = OFFSET_DECK.read_text()
    if offset_pair.header_parameters(header_text) & {"vrml", "others_match"}:
        raise ModelError("the corner's header sets the offset deck's release level or its other entries")
    for name, value in (("vrml", f"{release_v:.4f}"), ("others_match", str(others_match))):
        line = re.compile(rf"^\.param {name}=\S+$", re.M)
        if len(line.findall(text)) != 1:
            raise ModelError(f"the offset deck has no single .param {name} line")
        text = line.sub(f".param {name}={value}", text)
    try:
        return offset_pair.core_deck(text, header, netlist, header_text)
    except offset_pair.OffsetError as error:
        raise ModelError(str(error)) from None


def threshold_figures(text, name):
    """The offset and the threshold that one run of the offset deck printed, in
    mV. An error, a failed measure, a missing, repeated or garbled figure fails."""
    try:
        return {figure: offset_pair.value_of(text, name, figure) for figure in ("offset_mv", "threshold_mv")}
    except offset_pair.OffsetError as error:
        raise ModelError(str(error)) from None


# FIGURES

LINES_NAMES = ("vdd_v", "sl_to_ml_half_ns", "i_miss_ua")
CONTROL_NAMES = ("clk_to_sl_ns", "clk_to_sl_match_ns", "sl_to_trip_ns", "sl_to_trip_match_ns",
                 "v_trip_v", "trip_to_sae_ns", "trip_to_sae_match_ns", "sae_to_start_ns",
                 "sae_to_start_match_ns", "rml_at_start_match_v", "sae_to_miss_ns",
                 "sae_to_match_ns", "sae_to_precharge_ns", "precharge_mlc_ns", "precharge_ml0_ns",
                 "precharge_rml_ns", "clk_to_wl_off_ns")


def parse(text, names):
    """The raw_ values of a block deck's log, without their prefix; every
    name of names must be there."""
    try:
        values = {name[4:]: value for name, value in measure.parse(text).items()}
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    for name in names:
        if name not in values:
            raise ModelError(f"missing raw_{name}")
    return values


def lines_figures(values):
    """Match-line parameters. The capacitance is the one that gives the
    simulated fall of a one-bit miss to vdd/2 at the measured current."""
    for name in LINES_NAMES:
        if values[name] <= 0:
            raise ModelError(f"{name} is not positive: {values[name]}")
    i_miss = values["i_miss_ua"] * 1e-6
    out = dict(values)
    out["c_ml_ff"] = i_miss * values["sl_to_ml_half_ns"] * 1e-9 / (values["vdd_v"] / 2) * 1e15
    return out


def control_figures(values, lines):
    """Stage times of the search path, each the slower of the two searches,
    the slowest precharge of the core's line, the all-bit miss's line and
    the replica, and the replica's capacitance: the one that gives, at half
    the one-bit miss current of the lines deck, the simulated time from the
    far column's search line to the trip, which is where the model starts
    and ends the replica's fall."""
    for name in CONTROL_NAMES:
        if name not in LATCH_START and values[name] <= 0:
            raise ModelError(f"{name} is not positive: {values[name]}")
    # A slow sae_n edge lets the tails conduct before its half swing, but never
    # before the trip.
    for start, trip in zip(LATCH_START, ("trip_to_sae_ns", "trip_to_sae_match_ns")):
        if not values[trip] + values[start] > 0:
            raise ModelError(f"the latch would start {values[trip] + values[start]} ns from the trip, before it")
    vdd = lines["vdd_v"]
    if not values["v_trip_v"] < vdd:
        raise ModelError(f"trip level {values['v_trip_v']} V is outside the supply")
    if not values["rml_at_start_match_v"] < vdd:
        raise ModelError(f"rml at the latch's start {values['rml_at_start_match_v']} V is outside the supply")
    if not values["sae_to_start_match_ns"] < min(values["sae_to_match_ns"], values["sae_to_miss_ns"]):
        raise ModelError(f"the latch starts {values['sae_to_start_match_ns']} ns after sae_n, "
                         "not before the outputs")
    out = dict(values)
    out["clk_to_sl_slower_ns"] = max(values["clk_to_sl_ns"], values["clk_to_sl_match_ns"])
    out["sl_to_trip_slower_ns"] = max(values["sl_to_trip_ns"], values["sl_to_trip_match_ns"])
    out["trip_to_sae_slower_ns"] = max(values["trip_to_sae_ns"], values["trip_to_sae_match_ns"])
    out["c_rml_ff"] = (lines["i_miss_ua"] * 1e-6 / 2 * out["sl_to_trip_slower_ns"] * 1e-9
                       / (vdd - values["v_trip_v"]) * 1e15)
    out["precharge_ns"] = max(values[f"precharge_{line}_ns"] for line in ("mlc", "ml0", "rml"))
    return out


def parameters(lines, control, thresholds):
    """The model's parameters, in the model's own units (V, A, F, ns). The
    latch's start is the full match's, where ml and rml are as close as in a
    weak stack's read, and so is the release level of the threshold runs."""
    return {
        "VDD": lines["vdd_v"],
        "T_CLK_SL": control["clk_to_sl_slower_ns"],
        "I_MISS": lines["i_miss_ua"] * 1e-6,
        "C_ML": lines["c_ml_ff"] * 1e-15,
        "C_RML": control["c_rml_ff"] * 1e-15,
        "V_TRIP": control["v_trip_v"],
        "T_SAE": control["trip_to_sae_slower_ns"],
        "T_START": control["sae_to_start_match_ns"],
        "T_OUT_MATCH": control["sae_to_match_ns"],
        "T_OUT_MISS": control["sae_to_miss_ns"],
        "T_SAE_PRE": control["sae_to_precharge_ns"],
        "T_PRE": control["precharge_ns"],
        "T_WRITE": control["clk_to_wl_off_ns"],
        "V_THRESHOLD_MISSING": thresholds["missing"]["threshold_mv"] / 1000,
        "V_THRESHOLD_MATCHING": thresholds["matching"]["threshold_mv"] / 1000,
    }


PARAMETER_NAMES = ("VDD", "T_CLK_SL", "I_MISS", "C_ML", "C_RML", "V_TRIP", "T_SAE", "T_START",
                   "T_OUT_MATCH", "T_OUT_MISS", "T_SAE_PRE", "T_PRE", "T_WRITE",
                   "V_THRESHOLD_MISSING", "V_THRESHOLD_MATCHING")
SIGNED = ("V_THRESHOLD_MISSING", "V_THRESHOLD_MATCHING", "T_START")
LATCH_START = ("sae_to_start_ns", "sae_to_start_match_ns")


def checked(params):
    """The model's parameters, each once, each a finite number, and positive
    but for the thresholds and the latch's start, which must follow the trip."""
    if not isinstance(params, dict):
        raise ModelError("the model's parameters are not a dict")
    unknown = sorted(set(params) - set(PARAMETER_NAMES))
    missing = [name for name in PARAMETER_NAMES if name not in params]
    if unknown or missing:
        raise ModelError(f"model parameters: missing {missing}, unknown {unknown}")
    out = {}
    for name in PARAMETER_NAMES:
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} is not a number: {value!r}")
        if name not in SIGNED and not value > 0:
            raise ModelError(f"{name} is not positive: {value}")
        out[name] = float(value)
    if not out["T_SAE"] + out["T_START"] > 0:
        raise ModelError(f"the latch would start {out['T_SAE'] + out['T_START']} ns from the trip, before it")
    return out


def error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0 or model_ns <= 0:
        raise ModelError(f"search times must be positive: model {model_ns}, transistors {transistor_ns}")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


# AGREEMENT WITH THE SLICE, CASE BY CASE

# the search bench's cases, each with its clock edge and the start of the
# clock source's edge (ns), from which that deck gives its trip and sae times
CASES = ("miss_a", "match", "miss_b")
SLICE_EDGES = {"miss_a": 1, "match": 2, "miss_b": 3}
SLICE_EDGE_NS = {"miss_a": 1.0, "match": 6.0, "miss_b": 11.0}
SLICE_CORNERS = ("tt", "ss")
STAGES = ("sl", "trip", "sae", "time")


def slice_cases(values):
    """Each case of the slice's search: its stage times from the clock pin's
    half-swing crossing, as the model's are. A wrong decision or a missing
    value fails."""
    measure.search_figures(values)
    cases = {}
    for case in CASES:
        clock = measure.need(values, f"raw_clk_{case}_ns")
        if not 0 <= clock < 0.5:
            raise ModelError(f"the clock pin crosses half swing {clock} ns after its source's edge")
        cases[case] = {
            "sl": measure.need(values, f"raw_sl_{case}_ns"),
            "trip": measure.need(values, f"raw_trip_{case}_ns") - clock,
            "sae": measure.need(values, f"raw_sae_{case}_ns") - clock,
            "time": measure.need(values, f"raw_time_{case}_ns"),
            "margin": measure.need(values, f"raw_margin_{case}_mv"),
        }
    return check_cases(cases, "slice")


def model_cases(values):
    cases = {}
    for case in CASES:
        cases[case] = {}
        for stage in STAGES + ("margin",):
            name = f"{stage}_{case}_{'mv' if stage == 'margin' else 'ns'}"
            if name not in values:
                raise ModelError(f"the model testbench printed no model_{name}")
            cases[case][stage] = values[name]
    return check_cases(cases, "model")


def check_cases(cases, source):
    for case, times in cases.items():
        order = [times[stage] for stage in STAGES]
        if not 0 < order[0] < order[1] < order[2] < order[3]:
            raise ModelError(f"the {source}'s {case} stages are not in order: "
                             + ", ".join(f"{stage} {times[stage]}" for stage in STAGES))
    return cases


def agreement(model, transistor):
    """The model's error against the slice in each case, the match against
    the match and each one-bit miss against the same miss, and the larger
    error as the figure."""
    errors = {case: error_pct(model[case]["time"], transistor[case]["time"]) for case in CASES}
    return {
        "search_error_match_pct": errors["match"],
        "search_error_miss_pct": max(errors["miss_a"], errors["miss_b"]),
        "search_error_pct": max(errors.values()),
    }


def stage_table(model, transistor):
    """The slower of the cases at each stage, the output stage of each
    decision and the smaller margin of each at sae, for the model and for
    the slice."""
    out = {}
    for source, cases in (("model", model), ("transistor", transistor)):
        for stage, label in (("sl", "clk_to_sl"), ("trip", "clk_to_trip"), ("sae", "clk_to_sae")):
            out[f"{source}_{label}_ns"] = max(cases[case][stage] for case in CASES)
        out[f"{source}_sae_to_match_ns"] = cases["match"]["time"] - cases["match"]["sae"]
        out[f"{source}_sae_to_miss_ns"] = max(cases[case]["time"] - cases[case]["sae"]
                                              for case in ("miss_a", "miss_b"))
        out[f"{source}_time_match_ns"] = cases["match"]["time"]
        out[f"{source}_time_miss_ns"] = max(cases[case]["time"] for case in ("miss_a", "miss_b"))
        out[f"{source}_margin_match_mv"] = cases["match"]["margin"]
        out[f"{source}_margin_miss_mv"] = min(cases[case]["margin"] for case in ("miss_a", "miss_b"))
    return out


MODEL_LINE = re.compile(r"^model_(\w+)\s*=\s*(\S+)\s*$")


def model_figures(text):
    """The model testbench's report: its search time, and its wrong and
    unknown outputs, which void the search time."""
    values = {}
    for line in text.splitlines():
        found = MODEL_LINE.match(line.strip())
        if found:
            name, number = found.groups()
            if name in values:
                raise ModelError(f"model_{name} printed twice")
            try:
                values[name] = float(number)
            except ValueError:
                raise ModelError(f"model_{name} is not a number: {number}") from None
    for name in ("search_ns", "errors", "unknown"):
        if name not in values:
            raise ModelError(f"the model testbench printed no model_{name}")
    for name in ("errors", "unknown"):
        if values[name] < 0 or values[name] != int(values[name]):
            raise ModelError(f"model_{name} is not a count: {values[name]}")
    values["wrong_outputs"] = values["errors"] + values["unknown"]
    if values["wrong_outputs"] == 0 and not values["search_ns"] > 0:
        raise ModelError(f"model search time is not positive: {values['search_ns']}")
    return values


# RUNS

def run(command, folder, log_name):
    log = folder / log_name
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=SIMULATION_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise ModelError(f"{' '.join(command)} ran out of time") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"{' '.join(command)} exited with {result.returncode}; see {log}")
    return text


def ngspice(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    text = run(["ngspice", "-b", deck.name], folder, f"{name}.log")
    if re.search(r"^\s*(Error|error):", text, re.MULTILINE):
        raise ModelError(f"ngspice reported an error in {name}; see {folder / (name + '.log')}")
    return text


def search_deck(header, netlist):
    """The search bench's own deck on the transistor slice, with the clock's
    half-swing crossings printed too: the deck gives its trip and sae times
    from the clock source's edge, and the model's stages start at the
    clock pin's crossing."""
    body = (ROOT / "bench" / "search.sp").read_text()
    body = body.replace(".include ../spice/", f".include {ROOT}/spice/")
    title, rest = body.split("\n", 1)
    crossings = []
    for case, edge in SLICE_EDGES.items():
        crossings += [f"meas tran clk_{case} when v(clk)=half rise={edge}",
                      f"let raw_clk_{case}_ns = clk_{case}*1e9 - {SLICE_EDGE_NS[case]}",
                      f'echo "raw_clk_{case}_ns = $&raw_clk_{case}_ns"']
    if rest.count("\nrusage time\n") != 1:
        raise ModelError("the search deck has no single rusage line to print the clock crossings before")
    rest = rest.replace("\nrusage time\n", "\n" + "\n".join(crossings) + "\nrusage time\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def simulate_model(params, folder):
    params = checked(params)
    binary = folder / "model.vvp"
    overrides = [f"-Ptcam16x16_search_tb.{name}={value:.6g}" for name, value in params.items()]
    run(["iverilog", "-g2012", "-o", str(binary)] + overrides
        + [str(ROOT / "model" / "tcam16x16.sv"), str(ROOT / "model" / "tcam16x16_search_tb.sv")],
        folder, "iverilog.log")
    return run(["vvp", "-n", str(binary)], folder, "model.log")


# CHARACTERISATION

def characterise(header, netlist, folder, figures=None):
    """All the model's parameters at the corner of header, from the lines
    deck, the control deck and two runs of the offset deck, each simulated in
    folder on netlist. figures, where given, takes the block decks' own
    figures."""
    # The decks run in folder, so every path is made absolute.
    folder = pathlib.Path(folder).resolve()
    header, netlist = (str(pathlib.Path(path).resolve()) for path in (header, netlist))
    header_text = pathlib.Path(header).read_text()
    lines = lines_figures(parse(ngspice(lines_deck(header, netlist), folder, "lines"), LINES_NAMES))
    control = control_figures(parse(ngspice(control_deck(header, netlist), folder, "control"),
                                    CONTROL_NAMES), lines)
    thresholds = {}
    for others, others_match in OTHERS.items():
        name = f"threshold_{others}"
        deck = offset_deck(header, netlist, control["rml_at_start_match_v"], others_match, header_text)
        thresholds[others] = threshold_figures(ngspice(deck, folder, name), name)
    if figures is not None:
        for name in ("i_miss_ua", "c_ml_ff"):
            figures[name] = lines[name]
        for name in ("c_rml_ff", "precharge_ns") + CONTROL_NAMES:
            figures[name] = control[name]
        for others, values in thresholds.items():
            figures[f"threshold_{others}_mv"] = values["threshold_mv"]
            figures[f"offset_{others}_mv"] = values["offset_mv"]
    return checked(parameters(lines, control, thresholds))


# WEAK-STACK BOUNDARY

BOUNDARY_TB = ROOT / "model" / "tcam16x16_boundary_tb.sv"
BOUNDARY_STEP = 0.01
BOUNDARY_READ = re.compile(r"^boundary_read = ([01xz])\s*$", re.M)
BOUNDARY_ERRORS = re.compile(r"^boundary_errors = (\d+)\s*$", re.M)


PARAMETER_LINE = re.compile(r"^(\w+) = (\S+)$")


def read_parameters(text):
    """The parameters.txt of a model bench run."""
    params = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = PARAMETER_LINE.match(line.strip())
        if not found or found.group(1) in params:
            raise ModelError(f"unreadable or repeated line: {line.strip()}")
        try:
            params[found.group(1)] = float(found.group(2))
        except ValueError:
            raise ModelError(f"{found.group(1)} is not a number: {found.group(2)}") from None
    return checked(params)


def boundary_read(text):
    """The weak entry's read of the one-bit miss, True for a match. Wrong
    reads elsewhere, an unknown read or a missing or repeated line fail."""
    reads = BOUNDARY_READ.findall(text)
    errors = BOUNDARY_ERRORS.findall(text)
    if len(reads) != 1 or len(errors) != 1:
        raise ModelError(f"the boundary testbench printed {len(reads)} reads and {len(errors)} error counts")
    if reads[0] not in "01":
        raise ModelError(f"the model left the weak stack's read unknown ({reads[0]})")
    if int(errors[0]):
        raise ModelError(f"the boundary testbench read {errors[0]} other outputs wrong")
    return reads[0] == "1"


def model_boundary(params, folder, entry=15, bit=0, stored="1"):
    """The share of a one-bit miss's current at which the model's read of a
    one-bit miss on one compare stack flips to a match, to BOUNDARY_STEP, in
    the search bench's search: a full match of all 16 entries, then the miss,
    which also misses in 10 of the other entries."""
    params = checked(params)
    if isinstance(entry, bool) or not isinstance(entry, int) or not 0 <= entry < ENTRIES:
        raise ModelError(f"entry {entry!r} is not one of 0 to {ENTRIES - 1}")
    if isinstance(bit, bool) or not isinstance(bit, int) or not 0 <= bit < BITS:
        raise ModelError(f"bit {bit!r} is not one of 0 to {BITS - 1}")
    if stored not in ("0", "1"):
        raise ModelError(f"stored value {stored!r} is not '0' or '1'")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tag = f"boundary_{entry}_{bit}_{stored}"
    binary = folder / f"{tag}.vvp"
    overrides = [f"-Ptcam16x16_boundary_tb.{name}={value:.6g}" for name, value in params.items()]
    overrides += [f"-Ptcam16x16_boundary_tb.ENTRY={entry}", f"-Ptcam16x16_boundary_tb.BIT={bit}",
                  f"-Ptcam16x16_boundary_tb.STORED={stored}"]
    run(["iverilog", "-g2012", "-o", str(binary)] + overrides
        + [str(ROOT / "model" / "tcam16x16.sv"), str(BOUNDARY_TB)], folder, f"{tag}_iverilog.log")

    steps = []

    def reads_match(share):
        found = boundary_read(run(["vvp", "-n", str(binary), f"+share={share:.6f}"], folder, f"{tag}.log"))
        steps.append(f"share {share:.6f}: {'match' if found else 'miss'}")
        return found

    # A whole stack must read as the miss it is, and no current as a match.
    low, high = 0.0, 1.0
    if reads_match(high) or not reads_match(low):
        raise ModelError(f"entry {entry} bit {bit}: no flip between no current and a one-bit miss's")
    while high - low > BOUNDARY_STEP:
        middle = (low + high) / 2
        if reads_match(middle):
            low = middle
        else:
            high = middle
    (folder / f"{tag}.txt").write_text("\n".join(steps) + "\n")
    return (low + high) / 2


# RUNS AT ONE CORNER

def main(argv):
    if len(argv) >= 2 and argv[1] == "--figures":
        if len(argv) != 6:
            print(__doc__, file=sys.stderr)
            return 2
        try:
            lines = lines_figures(parse(pathlib.Path(argv[2]).read_text(), LINES_NAMES))
            control = control_figures(parse(pathlib.Path(argv[3]).read_text(), CONTROL_NAMES), lines)
            thresholds = {others: threshold_figures(pathlib.Path(path).read_text(), path)
                          for others, path in zip(OTHERS, argv[4:])}
            for name, value in checked(parameters(lines, control, thresholds)).items():
                print(f"{name} = {value:.6g}")
        except (OSError, ModelError) as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) >= 2 and argv[1] == "--boundary":
        if len(argv) not in (4, 7):
            print(__doc__, file=sys.stderr)
            return 2
        try:
            where = {}
            if len(argv) == 7:
                where = {"entry": int(argv[4]), "bit": int(argv[5]), "stored": argv[6]}
            params = read_parameters(pathlib.Path(argv[2]).read_text())
            print(f"boundary = {model_boundary(params, argv[3], **where):.4f}")
        except (OSError, ValueError, ModelError) as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2

    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (folder and header and netlist and corner):
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set",
              file=sys.stderr)
        return 1
    folder = pathlib.Path(folder)
    blocks = {}
    try:
        params = characterise(header, netlist, folder, blocks)
        (folder / "parameters.txt").write_text(
            "".join(f"{name} = {value:.6g}\n" for name, value in params.items()))
        model = model_figures(simulate_model(params, folder))
        # A search time is only printed for a model that searched right.
        figures = {"wrong_outputs": model["wrong_outputs"]}
        if model["wrong_outputs"] == 0:
            figures["search_ns"] = model["search_ns"]
        if corner in SLICE_CORNERS and "search_ns" in figures:
            values = measure.parse(ngspice(search_deck(header, netlist), folder, "search"))
            transistor = slice_cases(values)
            modelled = model_cases(model)
            # The locked row reads the figure at tt; the slow corner's has a name of its own.
            suffix = "" if corner == "tt" else f"_{corner}"
            for name, value in agreement(modelled, transistor).items():
                figures[name.replace("_pct", f"{suffix}_pct")] = value
            figures.update(stage_table(modelled, transistor))
            figures["transistor_precharge_ns"] = measure.search_figures(values)["precharge_ns"]
    except (OSError, ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in blocks.items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
