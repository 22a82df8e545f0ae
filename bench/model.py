#!/usr/bin/env python3
"""The model bench: characterises the blocks on the search path at the
corner being judged, writes the real-number model's parameters, runs the
model's search in Icarus and prints its search time. At tt it also runs the
transistor slice's search and prints the model's error against it.

    python3 bench/model.py            run by signoff, in $SIGNOFF_DIR
    python3 bench/model.py --figures LINES CONTROL [SEARCH]
                                      figures from saved logs (tests)

Every block deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the drawn
core is simulated extracted. A failed simulation or a missing value exits
non-zero and prints no figure."""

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

SOURCE_OHM = 500
EDGE_PS = 80
RESTORED_MV = 20  # a line counts as precharged within this of vdd
SIMULATION_LIMIT_S = 1800


class ModelError(Exception):
    pass


# LINES DECK: one entry's match line and the replica

def pfet(name, d, g, s, w, m):
    area, perim = w * 0.29, 2 * (w + 0.29)
    return (f"{name} {d} {g} {s} vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 "
            f"ad={area:.4g} as={area:.4g} pd={perim:.4g} ps={perim:.4g} m={m}")


def wire(net, kind):
    return f"cw_{net} {net} 0 {WIRE_FF[kind]}f"


def word(name, ml):
    nets = ["vdd", "0", "0", ml]
    for bit in range(BITS):
        nets += ["bl", "bl", "bl", "bl", f"sl{bit}", f"slb{bit}"]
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
    """Three words on shared search lines, all driven from one eval edge:
    a one-bit miss on a free match line, the same word on a line held at vdd
    (its current is the one-bit miss current), and an all-bit miss whose
    line is then precharged. Evaluation lasts 3.5 ns, so that a slow block
    still trips inside it. The core's replica runs beside them, its search
    line driven by the replica's driver from the same eval, with the other
    15 sense amplifiers on rml and the sae driver's first stage on trip."""
    half = "{vdd/2}"
    out = ["TCAM model: match line and replica at one corner",
           f".include {header}", f".include {netlist}",
           f".include {ROOT}/spice/tcam_word.spice", "",
           "* SUPPLY, EVAL AND PRECHARGE",
           "vvdd vdd 0 {vdd}",
           f"veval eval_drive 0 pwl(0 0 1.0n 0 {1 + EDGE_PS / 1000:.3f}n {{vdd}} 4.5n {{vdd}} 4.58n 0)",
           f"reval eval_drive eval {SOURCE_OHM}", wire("eval", "eval"),
           "* pre_n rises before eval and falls after it, as from the control",
           "vpre pre_drive 0 pwl(0 0 0.7n 0 0.78n {vdd} 4.6n {vdd} 4.68n 0)",
           f"rpre pre_drive pre_n {SOURCE_OHM}", wire("pre_n", "pre_n"),
           "vkey key_drive 0 0", f"rkey key_drive key {SOURCE_OHM}",
           "vbl bl 0 {vdd}", "vsae sae_off 0 {vdd}", "vmlr ml_rest 0 {vdd}", "",
           "* SEARCH-LINE DRIVERS, KEY ALL 0 SO EVERY SLB RISES"]
    for bit in range(BITS):
        out.append(f"xsl{bit} vdd 0 key eval sl{bit} slb{bit} tcam_sldrv")
    out.append("xslr vdd 0 vdd eval rsl rslb tcam_sldrv")
    out += ["", "* COLUMN LOADS: 16 CELLS A LINE, 3 OF THEM REAL"]
    for bit in range(BITS):
        for line in (f"sl{bit}", f"slb{bit}"):
            out.append(nfet(f"xload_{line}", "0", line, "0", COMPARE_W, COMPARE_L, 2 * (ENTRIES - 3)))
            out.append(wire(line, "sl"))
    out.append(nfet("xload_rsl", "0", "rsl", "0", COMPARE_W, COMPARE_L, 2 * ENTRIES - 1))
    out.append(wire("rsl", "sl"))
    out += ["", "* WORDS",
            word("xwa", "mla"), word("xwh", "mlh"), word("xwz", "mlz"),
            "vhold mlh 0 {vdd}",
            "xprea vdd pre_n mla tcam_mlpre", "xsaa vdd 0 sae_off mla ml_rest outpa outna tcam_sa",
            wire("mla", "ml"),
            "xprez vdd pre_n mlz tcam_mlpre", "xsaz vdd 0 sae_off mlz ml_rest outpz outnz tcam_sa",
            wire("mlz", "ml"), "",
            "* REPLICA: THE CORE, ITS ENTRY'S LINE AS A LOAD, 15 MORE SENSE INPUTS ON RML",
            "xcore vdd vdd 0 pre_n rsl sae_off mlc rml outpc outnc trip tcam_sense",
            nfet("xload_mlc", "mlc", "0", "0", COMPARE_W, COMPARE_L, 4 * BITS, DATA_DRAIN),
            wire("mlc", "ml")]
    for entry in range(ENTRIES - 1):
        out.append(f"xsar{entry} vdd 0 sae_off ml_rest rml outpr{entry} outnr{entry} tcam_sa")
    out += [wire("rml", "rml"),
            "* the sae driver's first stage",
            nfet("xload_trip_n", "0", "trip", "0", 1.0, 0.15, 1),
            pfet("xload_trip_p", "vdd", "trip", "vdd", 0.42, 1), ""]
    ic = stored("xwa", "1" + "0" * (BITS - 1)) + stored("xwh", "1" + "0" * (BITS - 1))
    ic += stored("xwz", "1" * BITS)
    ic += ["v(mla)={vdd}", "v(mlz)={vdd}", "v(mlc)={vdd}", "v(rml)={vdd}"]
    out.append(wrap(ic, ".ic"))
    out += [".csparam vdd_cs={vdd}", ".tran 10p 7n", "",
            ".control", "set num_threads=1",
            "save v(slb0) v(rsl) v(mla) v(mlz) v(rml) v(trip) v(pre_n) i(vhold)", "run",
            "let half = vdd_cs/2",
            "let restored = vdd_cs - " + f"{RESTORED_MV / 1000}",
            "meas tran t_sl when v(slb0)=half rise=1",
            "meas tran t_rsl when v(rsl)=half rise=1",
            "meas tran t_ml when v(mla)=half fall=1",
            "meas tran i_held avg i(vhold) from=t_sl to=t_ml",
            "meas tran t_trip when v(trip)=half rise=1",
            "meas tran v_trip find v(rml) at=t_trip",
            "let lo = 0.1*vdd_cs",
            "let hi = 0.9*vdd_cs",
            "meas tran t_trip_lo when v(trip)=lo rise=1",
            "meas tran t_trip_hi when v(trip)=hi rise=1",
            "meas tran t_pre when v(pre_n)=half fall=1",
            "meas tran t_mlz_back when v(mlz)=restored rise=1 td=t_pre",
            "meas tran t_rml_back when v(rml)=restored rise=1 td=t_pre",
            "let raw_vdd_v = vdd_cs",
            "let raw_sl_to_ml_half_ns = (t_ml - t_sl)*1e9",
            "let raw_i_miss_ua = -i_held*1e6",
            "let raw_rsl_to_trip_ns = (t_trip - t_rsl)*1e9",
            "let raw_v_trip_v = v_trip",
            "let raw_trip_rise_ns = (t_trip_hi - t_trip_lo)*1e9",
            "let raw_precharge_ml_ns = (t_mlz_back - t_pre)*1e9",
            "let raw_precharge_rml_ns = (t_rml_back - t_pre)*1e9"]
    for name in ("vdd_v", "sl_to_ml_half_ns", "i_miss_ua", "rsl_to_trip_ns", "v_trip_v",
                 "trip_rise_ns", "precharge_ml_ns", "precharge_rml_ns"):
        out.append(f'echo "raw_{name} = $&raw_{name}"')
    out += ["rusage time", ".endc", ".end", ""]
    del half
    return "\n".join(out)


# CONTROL DECK: control, search-line drivers, sae driver, sense and output

def control_deck(header, netlist, lines):
    """The control block with its real loads: 17 search-line drivers on full
    column loads, the precharge gates, 16 word-line drivers and 16 write
    drivers, and 16 sense-amplifier tails on sae_n, two of them real sense
    amplifiers with their output latches (one deciding a full match, one a
    one-bit miss, each from the other output state). trip rises with the
    edge time that the lines deck measured, and the sense inputs fall as the
    lines did there. Cycle 1 searches, cycle 2 writes entry 0."""
    vdd = lines["vdd_v"]
    trip_on = 1.04 + 0.3 + lines["rsl_to_trip_ns"]
    trip_rise = lines["trip_rise_ns"] / 0.8
    # The two real sense amplifiers see the lines as the lines deck found
    # them, falling from vdd at their own slopes and timed so that the replica
    # crosses its trip level as trip crosses half swing.
    trip_mid = trip_on + trip_rise / 2
    start = trip_mid - lines["rsl_to_trip_ns"]
    rml_empty = start + vdd / ((vdd - lines["v_trip_v"]) / lines["rsl_to_trip_ns"])
    ml_empty = start + lines["sl_to_ml_half_ns"] * 2
    release = trip_on + 1.5
    ctrl_ports = (["vdd", "0", "clk", "se", "we"] + [f"addr{i}" for i in range(4)]
                  + [f"key{b}" for b in range(BITS)] + [f"wdata{b}" for b in range(BITS)]
                  + [f"wcare{b}" for b in range(BITS)]
                  + ["trip", "eval", "pre_n", "sae_n", "wpulse", "wen", "wen_n"]
                  + [f"addrl{i}" for i in range(4)] + [f"addrn{i}" for i in range(4)]
                  + [f"keyl{b}" for b in range(BITS)] + [f"wdatal{b}" for b in range(BITS)]
                  + [f"wcarel{b}" for b in range(BITS)] + ["tcam_ctrl"])
    out = ["TCAM model: control, drivers, sae and output at one corner",
           f".include {header}", f".include {netlist}", "",
           "* SUPPLY AND PINS",
           "vvdd vdd 0 {vdd}",
           wrap(ctrl_ports, "xctrl"),
           f"vclk clk_drive 0 pulse(0 {{vdd}} 1.0n {EDGE_PS}p {EDGE_PS}p 2.420n 5.0n 3)",
           f"rclk clk_drive clk {SOURCE_OHM}",
           "* search at the first edge, write entry 0 at the second",
           "vse se_drive 0 pwl(0 {vdd} 5.5n {vdd} 5.58n 0)",
           f"rse se_drive se {SOURCE_OHM}",
           "vwe we_drive 0 pwl(0 0 5.5n 0 5.58n {vdd})",
           f"rwe we_drive we {SOURCE_OHM}",
           "vzero zero_drive 0 0"]
    pins = ([f"addr{i}" for i in range(4)] + [f"key{b}" for b in range(BITS)]
            + [f"wdata{b}" for b in range(BITS)] + [f"wcare{b}" for b in range(BITS)])
    out += [f"r{pin} zero_drive {pin} {SOURCE_OHM}" for pin in pins]
    out += ["* trip from the replica's measured edge",
            f"vtrip trip_drive 0 pwl(0 0 {trip_on:.4f}n 0 {trip_on + trip_rise:.4f}n {{vdd}} "
            f"{trip_on + 1.5:.4f}n {{vdd}} {trip_on + 1.7:.4f}n 0)",
            f"rtrip trip_drive trip {SOURCE_OHM}", "",
            "* SEARCH-LINE DRIVERS ON FULL COLUMN LOADS"]
    for bit in range(BITS):
        out.append(f"xsl{bit} vdd 0 keyl{bit} eval sl{bit} slb{bit} tcam_sldrv")
        for line in (f"sl{bit}", f"slb{bit}"):
            out.append(nfet(f"xload_{line}", "0", line, "0", COMPARE_W, COMPARE_L, 2 * ENTRIES))
            out.append(wire(line, "sl"))
    out += ["xslr vdd 0 vdd eval rsl rslb tcam_sldrv",
            nfet("xload_rsl", "0", "rsl", "0", COMPARE_W, COMPARE_L, 2 * ENTRIES),
            wire("rsl", "sl"), wire("eval", "eval"), "",
            "* PRECHARGE GATES: 15 ENTRIES AND THE CORE'S SIX",
            pfet("xload_pre", "vdd", "pre_n", "vdd", 1.26, 2 * (ENTRIES - 1) + 6),
            wire("pre_n", "pre_n"), "",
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
    out += ["", "* SAE_N: 14 TAILS AS LOADS AND TWO REAL SENSE AMPLIFIERS",
            pfet("xload_tail", "vdd", "sae_n", "vdd", 2, ENTRIES - 2),
            nfet("xload_reset", "0", "sae_n", "0", 0.42, 0.15, 4 * (ENTRIES - 2)),
            wire("sae_n", "sae_n"),
            "vmlm mlm_drive 0 {vdd}", "rmlm mlm_drive mlm 200",
            f"vmlx mlx_drive 0 pwl(0 {{vdd}} {start:.4f}n {{vdd}} {ml_empty:.4f}n 0 "
            f"{release:.4f}n 0 {release + 0.3:.4f}n {{vdd}})",
            "rmlx mlx_drive mlx 200",
            f"vrml rml_drive 0 pwl(0 {{vdd}} {start:.4f}n {{vdd}} {rml_empty:.4f}n 0 "
            f"{release:.4f}n 0 {release + 0.3:.4f}n {{vdd}})",
            "rrml rml_drive rmls 200"]
    for line in ("mlm", "mlx"):
        out.append(nfet(f"xload_{line}", line, "0", "0", COMPARE_W, COMPARE_L, 4 * BITS, DATA_DRAIN))
        out.append(wire(line, "ml"))
    out += [wire("rmls", "rml"),
            "xsam vdd 0 sae_n mlm rmls outpm outnm tcam_sa",
            "xoutm vdd 0 outpm outnm matchm tcam_outlat", "cmatchm matchm 0 10f",
            "xsax vdd 0 sae_n mlx rmls outpx outnx tcam_sa",
            "xoutx vdd 0 outpx outnx matchx tcam_outlat", "cmatchx matchx 0 10f", "",
            wrap(["v(xoutm.q)=0", "v(xoutm.qn)={vdd}", "v(xoutx.q)={vdd}", "v(xoutx.qn)=0",
                  "v(xctrl.phase)=0", "v(xctrl.phase_n)={vdd}"], ".ic"),
            ".csparam vdd_cs={vdd}", ".tran 10p 10.5n", "",
            ".control", "set num_threads=1",
            "save v(clk) v(slb0) v(trip) v(sae_n) v(pre_n) v(matchm) v(matchx) v(wl0)", "run",
            "let half = vdd_cs/2",
            "meas tran t_clk1 when v(clk)=half rise=1",
            "meas tran t_clk2 when v(clk)=half rise=2",
            "meas tran t_sl when v(slb0)=half rise=1",
            "meas tran t_trip when v(trip)=half rise=1",
            "meas tran t_sae when v(sae_n)=half fall=1",
            "meas tran t_match when v(matchm)=half rise=1",
            "meas tran t_miss when v(matchx)=half fall=1",
            "meas tran t_pre when v(pre_n)=half fall=1 td=t_sae",
            "meas tran t_wl_on when v(wl0)=half rise=1 td=t_clk2",
            "meas tran t_wl_off when v(wl0)=half fall=1 td=t_clk2",
            "let raw_clk_to_sl_ns = (t_sl - t_clk1)*1e9",
            "let raw_trip_to_sae_ns = (t_sae - t_trip)*1e9",
            "let raw_sae_to_match_ns = (t_match - t_sae)*1e9",
            "let raw_sae_to_miss_ns = (t_miss - t_sae)*1e9",
            "let raw_sae_to_precharge_ns = (t_pre - t_sae)*1e9",
            "let raw_clk_to_wl_on_ns = (t_wl_on - t_clk2)*1e9",
            "let raw_clk_to_wl_off_ns = (t_wl_off - t_clk2)*1e9"]
    for name in ("clk_to_sl_ns", "trip_to_sae_ns", "sae_to_match_ns", "sae_to_miss_ns",
                 "sae_to_precharge_ns", "clk_to_wl_on_ns", "clk_to_wl_off_ns"):
        out.append(f'echo "raw_{name} = $&raw_{name}"')
    out += ["rusage time", ".endc", ".end", ""]
    return "\n".join(out)


# FIGURES

LINES_NAMES = ("vdd_v", "sl_to_ml_half_ns", "i_miss_ua", "rsl_to_trip_ns", "v_trip_v",
               "trip_rise_ns", "precharge_ml_ns", "precharge_rml_ns")
CONTROL_NAMES = ("clk_to_sl_ns", "trip_to_sae_ns", "sae_to_match_ns", "sae_to_miss_ns",
                 "sae_to_precharge_ns", "clk_to_wl_on_ns", "clk_to_wl_off_ns")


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
    """Match-line and replica parameters. The capacitances are those that
    give the simulated fall with the measured current: a match line's from
    its one-bit miss falling to vdd/2, the replica's from falling to the
    trip level at half a one-bit miss's current."""
    vdd = values["vdd_v"]
    for name in ("sl_to_ml_half_ns", "i_miss_ua", "rsl_to_trip_ns", "trip_rise_ns",
                 "precharge_ml_ns", "precharge_rml_ns"):
        if values[name] <= 0:
            raise ModelError(f"{name} is not positive: {values[name]}")
    if not 0 < values["v_trip_v"] < vdd:
        raise ModelError(f"trip level {values['v_trip_v']} V is outside the supply")
    i_miss = values["i_miss_ua"] * 1e-6
    c_ml = i_miss * values["sl_to_ml_half_ns"] * 1e-9 / (vdd / 2)
    c_rml = i_miss / 2 * values["rsl_to_trip_ns"] * 1e-9 / (vdd - values["v_trip_v"])
    out = dict(values)
    out.update({
        "c_ml_ff": c_ml * 1e15,
        "c_rml_ff": c_rml * 1e15,
        "precharge_ns": max(values["precharge_ml_ns"], values["precharge_rml_ns"]),
    })
    return out


def control_figures(values):
    for name in CONTROL_NAMES:
        if values[name] <= 0:
            raise ModelError(f"{name} is not positive: {values[name]}")
    if values["clk_to_wl_off_ns"] <= values["clk_to_wl_on_ns"]:
        raise ModelError("the word line falls before it rises")
    return dict(values)


def parameters(lines, control):
    """The model's parameters, in the model's own units (V, A, F, ns)."""
    return {
        "VDD": lines["vdd_v"],
        "T_CLK_SL": control["clk_to_sl_ns"],
        "I_MISS": lines["i_miss_ua"] * 1e-6,
        "C_ML": lines["c_ml_ff"] * 1e-15,
        "C_RML": lines["c_rml_ff"] * 1e-15,
        "V_TRIP": lines["v_trip_v"],
        "T_SAE": control["trip_to_sae_ns"],
        "T_OUT_MATCH": control["sae_to_match_ns"],
        "T_OUT_MISS": control["sae_to_miss_ns"],
        "T_SAE_PRE": control["sae_to_precharge_ns"],
        "T_PRE": lines["precharge_ns"],
        "T_WL_ON": control["clk_to_wl_on_ns"],
        "T_WRITE": control["clk_to_wl_off_ns"],
    }


def error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0 or model_ns <= 0:
        raise ModelError(f"search times must be positive: model {model_ns}, transistors {transistor_ns}")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


MODEL_LINE = re.compile(r"^model_(\w+)\s*=\s*(\S+)\s*$")


def model_figures(text):
    """The model testbench's report: its search time, and its wrong and
    unknown outputs, which void the search time."""
    values = {}
    for line in text.splitlines():
        found = MODEL_LINE.match(line.strip())
        if found:
            name, number = found.groups()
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
    """The search bench's own deck on the transistor slice."""
    body = (ROOT / "bench" / "search.sp").read_text()
    body = body.replace(".include ../spice/", f".include {ROOT}/spice/")
    title, rest = body.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def simulate_model(params, folder):
    binary = folder / "model.vvp"
    overrides = [f"-Ptcam16x16_search_tb.{name}={value:.6g}" for name, value in params.items()]
    run(["iverilog", "-g2012", "-o", str(binary)] + overrides
        + [str(ROOT / "model" / "tcam16x16.sv"), str(ROOT / "model" / "tcam16x16_search_tb.sv")],
        folder, "iverilog.log")
    return run(["vvp", "-n", str(binary)], folder, "model.log")


def main(argv):
    if len(argv) >= 2 and argv[1] == "--figures":
        if len(argv) not in (4, 5):
            print(__doc__, file=sys.stderr)
            return 2
        try:
            lines = lines_figures(parse(pathlib.Path(argv[2]).read_text(), LINES_NAMES))
            control = control_figures(parse(pathlib.Path(argv[3]).read_text(), CONTROL_NAMES))
            for name, value in parameters(lines, control).items():
                print(f"{name} = {value:.6g}")
        except (OSError, ModelError) as error:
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
    try:
        lines = lines_figures(parse(ngspice(lines_deck(header, netlist), folder, "lines"), LINES_NAMES))
        control = control_figures(parse(ngspice(control_deck(header, netlist, lines), folder, "control"),
                                        CONTROL_NAMES))
        params = parameters(lines, control)
        (folder / "parameters.txt").write_text(
            "".join(f"{name} = {value:.6g}\n" for name, value in params.items()))
        model = model_figures(simulate_model(params, folder))
        # A search time is only printed for a model that searched right.
        figures = {"wrong_outputs": model["wrong_outputs"]}
        if model["wrong_outputs"] == 0:
            figures["search_ns"] = model["search_ns"]
        if corner == "tt" and "search_ns" in figures:
            text = ngspice(search_deck(header, netlist), folder, "search")
            transistor = measure.search_figures(measure.parse(text))["time_ns"]
            figures["transistor_search_ns"] = transistor
            figures["search_error_pct"] = error_pct(model["search_ns"], transistor)
    except (OSError, ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name in ("i_miss_ua", "c_ml_ff", "c_rml_ff", "v_trip_v", "precharge_ns"):
        print(f"{name} = {lines[name]:.6g}")
    for name in CONTROL_NAMES:
        print(f"{name} = {control[name]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
