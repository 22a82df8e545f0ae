#!/usr/bin/env python3
"""The trip path's block bench: the replica's trip inverter and the sae
driver into the 16 latches, with rml on a ramp at half a one-bit miss's
rate, all 16 entries matching.

    python3 bench/trip_path.py         run by signoff at each corner, in $SIGNOFF_DIR

rml is pulled down through a resistor by a ramp whose slope is
half the one-bit miss's ml15 slope (95 % to 80 % of vdd) that the search bench
printed at the same corner. The first run prints rml at the trip and when the
critical latch starts, the delay between them and the energy of the trip
inverter and the control block over one fall and restore of rml. The second
run holds every tail on before the ramp, so the critical latch starts as soon
as its rml input conducts: rml there is the highest level at which the latch
can start a full match, the top of the window. A failed simulation or measure
exits non-zero and prints no figure."""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))

import gen_netlists  # noqa: E402
import weak_stack  # noqa: E402

ENTRIES = 16
CRITICAL = 15
SOURCE_OHM = 500
# A kit transmission gate cannot carry the ramp at ss, where both of its devices
# are nearly off with rml near 1.1 V, so the ramp source drives rml through a
# resistor of its own, 26 ps with rml's load.
RAMP_OHM = 200

# Each corner's one-bit miss ml15 slope from 95 % to 80 % of vdd (V/ns), from
# the search bench's fall time through that window (signoff sim
# signoff/tcam.toml search --corner C, extracted core). The ramp falls at half.
MISS_SLOPE = {"tt": 6.27, "ss": 4.24, "ff": 8.52, "sf": 5.43, "fs": 3.92}

RAMP_START_NS = 1.0
RESTORE_NS = 2.8  # rml is pulled back up to vdd here, which resets the path
STOP_NS = 3.8
EARLY_FIRE_NS = 0.5  # tails on before the ramp, in the window run
ERROR = re.compile(r"^\s*error\b|\bmeasure?\b.*\bfailed\b", re.I | re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class TripPathError(Exception):
    pass


def nfet(name, drain, gate, source, width):
    return (f"{name} {drain} {gate} {source} 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 "
            f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")


def pfet(name, drain, gate, source, width):
    return (f"{name} {drain} {gate} {source} vdd sky130_fd_pr__pfet_01v8 w={width} l=0.15 "
            f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")


def deck_text(header, netlist, slope, early_fire):
    """One run of the path. slope is rml's ramp in V/ns; early_fire holds the
    tails on from before the ramp."""
    fall_ns = 1.0 / slope  # per volt of vdd, scaled by {vdd} below
    out = ["TCAM trip path: trip inverter and sae driver into 16 latches, rml on a ramp",
           f".include {header}", f".include {netlist}", "",
           "* SUPPLIES: latches, the core's replica half (trip inverter) and the control",
           "vvdd vdd 0 {vdd}", "vvddr vddr 0 {vdd}", "vctl vctl 0 {vdd}", "",
           "* CONTROL, IDLE: every input low, so only the sae driver and its reset delay move",
           "vidle idle_drive 0 0", f"ridle idle_drive idle {SOURCE_OHM}"]
    control = gen_netlists.ctrl_instance("vctl")
    inputs = set(gen_netlists.pin_ports()) - {f"match{e}" for e in range(ENTRIES)}
    control = re.sub(r"\b(" + "|".join(sorted(inputs, key=len, reverse=True)) + r")\b", "idle", control)
    control = control.replace(" pre_n ", " pre_ctl ").replace(" vss ", " 0 ")
    out += [control, "cwire_sae_n sae_n 0 10f", "",
            "* CORE: precharge off, replica stack off, rml on the ramp",
            "vpre pre_drive 0 {vdd}", f"rpre pre_drive pre_hold {SOURCE_OHM}",
            "vrsl rsl_drive 0 0", f"rrsl rsl_drive rsl {SOURCE_OHM}",
            f"xcore vdd vddr 0 pre_hold rsl sae_n ml{CRITICAL} ml{CRITICAL} rml rml "
            f"outp{CRITICAL} outn{CRITICAL} trip tcam_sense",
            f"xout{CRITICAL} vdd 0 outp{CRITICAL} outn{CRITICAL} match{CRITICAL} tcam_outlat",
            f"cmatch{CRITICAL} match{CRITICAL} 0 10f",
            "cwire_rml rml 0 15f", "",
            f"* RAMP: a source through {RAMP_OHM} ohm",
            f"vramp ramp 0 pwl(0 {{vdd}} {RAMP_START_NS}n {{vdd}} {{{RAMP_START_NS}e-9 + vdd*{fall_ns:.4f}e-9}} 0"
            f" {RESTORE_NS}n 0 {RESTORE_NS + 0.08}n {{vdd}})",
            f"rramp ramp rml {RAMP_OHM}", "",
            "* OTHER 15 ENTRIES: full matches, their lines held at vdd"]
    for entry in range(ENTRIES):
        out.append(pfet(f"xhold{entry}", f"ml{entry}", "0", "vdd", 0.42))
        out.append(f"cwire_ml{entry} ml{entry} 0 12f")
        if entry == CRITICAL:
            continue
        out += [f"xsa{entry} vdd 0 sae_n ml{entry} rml outp{entry} outn{entry} tcam_sa",
                f"xout{entry} vdd 0 outp{entry} outn{entry} match{entry} tcam_outlat",
                f"cmatch{entry} match{entry} 0 10f"]
    if early_fire:
        out += ["", "* EARLY FIRE: a strong pull-down holds sae_n low from before the ramp",
                f"vfire fire_drive 0 pwl(0 0 {EARLY_FIRE_NS}n 0 {EARLY_FIRE_NS + 0.08}n {{vdd}})",
                f"rfire fire_drive fire {SOURCE_OHM}", nfet("xfire", "sae_n", "fire", "0", 40)]
    out += ["", ".ic v(xctrl.phase)=0 v(xctrl.phase_n)={vdd} v(rml)={vdd} v(trip)=0 v(sae_n)={vdd}",
            ".csparam vdd_cs={vdd}",
            f".tran 2p {STOP_NS}n", "", ".control", "set num_threads=1", "run",
            "let half = vdd_cs/2",
            "let level_60 = 0.6*vdd_cs", "let level_40 = 0.4*vdd_cs",
            "let drains = v(xcore.xslice_dp) + v(xcore.xslice_dn)",
            f"meas tran at_60 when v(rml)=level_60 fall=1 td={RAMP_START_NS}n",
            f"meas tran at_40 when v(rml)=level_40 fall=1 td={RAMP_START_NS}n",
            f"meas tran t_start when drains=0.05 rise=1 td={RAMP_START_NS}n",
            "meas tran rml_start find v(rml) at=t_start",
            "let slope_v_per_ns = 0.2*vdd_cs/((at_40 - at_60)*1e9)"]
    if early_fire:
        out += ["let window_high_v = rml_start", 'echo "window_high_v = $&window_high_v"',
                'echo "slope_v_per_ns = $&slope_v_per_ns"']
    else:
        out += [f"meas tran t_trip when v(trip)=half rise=1 td={RAMP_START_NS}n",
                "meas tran rml_trip find v(rml) at=t_trip",
                f"meas tran t_sae when v(sae_n)=half fall=1 td={RAMP_START_NS}n",
                f"meas tran q_ctl integ i(vctl) from=0.8n to={STOP_NS}n",
                f"meas tran q_rep integ i(vvddr) from=0.8n to={STOP_NS}n",
                "let trip_to_start_ns = (t_start - t_trip)*1e9",
                "let trip_to_sae_ns = (t_sae - t_trip)*1e9",
                "let sae_to_start_ns = (t_start - t_sae)*1e9",
                "let energy_fj = -(q_ctl + q_rep)*vdd_cs*1e15",
                "let rml_trip_v = rml_trip", "let rml_start_v = rml_start"]
        out += [f'echo "{name} = $&{name}"' for name in
                ("slope_v_per_ns", "rml_trip_v", "rml_start_v", "trip_to_start_ns", "trip_to_sae_ns",
                 "sae_to_start_ns", "energy_fj")]
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def ngspice(deck, folder, name):
    """One run of a deck in folder, as the weak-stack bench runs its steps; a
    failed measure fails too."""
    try:
        text = weak_stack.ngspice(deck, folder, name)
    except weak_stack.WeakStackError as error:
        raise TripPathError(str(error)) from None
    if ERROR.search(text):
        raise TripPathError(f"ngspice reported an error or a failed measure; see {folder / name}.log")
    return text


def figures(text, names):
    """The named figures of one run, each printed once and finite."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            if name in found:
                raise TripPathError(f"{name} printed twice")
            try:
                number = float(value)
            except ValueError:
                raise TripPathError(f"{name} is not a number: {value}") from None
            if number != number or abs(number) == float("inf"):
                raise TripPathError(f"{name} is not finite: {value}")
            found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise TripPathError(f"missing {', '.join(missing)}")
    return found


def check(path, window, slope):
    """The figures must be in order: the ramp at its slope, the trip before the
    start, rml at the trip above rml at the start, and the window's top above
    the start's level only if the latch could have started sooner."""
    if abs(path["slope_v_per_ns"] / slope - 1) > 0.1:
        raise TripPathError(f"rml fell at {path['slope_v_per_ns']:.3f} V/ns, not the ramp's {slope:.3f}")
    if not 0 < path["trip_to_start_ns"] < 2:
        raise TripPathError(f"the latch starts {path['trip_to_start_ns']} ns after the trip")
    if not path["rml_trip_v"] > path["rml_start_v"] > -0.05:
        raise TripPathError(f"rml at the trip {path['rml_trip_v']} V and at the start {path['rml_start_v']} V")
    if not -0.05 < window["window_high_v"] < 2.2:
        raise TripPathError(f"the window's top is out of range: {window['window_high_v']} V")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (folder and header and netlist and corner):
        print("trip_path: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set",
              file=sys.stderr)
        return 2
    if MISS_SLOPE.get(corner) is None:
        print(f"trip_path: no one-bit miss slope for corner {corner}", file=sys.stderr)
        return 2
    slope = MISS_SLOPE[corner] / 2
    folder = pathlib.Path(folder)
    try:
        path = figures(ngspice(deck_text(header, netlist, slope, False), folder, "path"),
                       ("slope_v_per_ns", "rml_trip_v", "rml_start_v", "trip_to_start_ns", "trip_to_sae_ns",
                        "sae_to_start_ns", "energy_fj"))
        window = figures(ngspice(deck_text(header, netlist, slope, True), folder, "window"),
                         ("window_high_v", "slope_v_per_ns"))
        check(path, window, slope)
    except TripPathError as error:
        print(f"trip_path: {error}", file=sys.stderr)
        return 1
    print(f"ramp_v_per_ns = {slope:.4f}")
    for name, value in path.items():
        print(f"{name} = {value:.4f}")
    print(f"window_high_v = {window['window_high_v']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
