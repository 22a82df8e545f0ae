"""The drawn core's sense slice against the schematic blocks that serve the
other 15 entries, and the wiring typed into those blocks against the core's
extraction."""

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gen_netlists  # noqa: E402

DEVICE_KEYS = ("w", "l", "ad", "as", "pd", "ps")


def subcircuits(text):
    """{name: [device lines]} of every .subckt in a netlist, + lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            found[name].append(words)
    return found


def devices(lines):
    """Sorted kit devices as (drain, gate, source, body, model, sizes)."""
    result = []
    for words in lines:
        if len(words) < 6 or not words[5].startswith("sky130_fd_pr__"):
            raise ValueError(f"not a kit device: {' '.join(words)}")
        sizes = dict(word.split("=", 1) for word in words[6:])
        missing = [key for key in DEVICE_KEYS if key not in sizes]
        if missing:
            raise ValueError(f"{words[0]} lacks {', '.join(missing)}")
        result.append((*words[1:6], tuple(float(sizes[key]) for key in DEVICE_KEYS)))
    return sorted(result)


def blocks():
    """Each block's device lines; the typed wiring capacitors are left out."""
    found = {}
    for name in ("tcam_sense", "tcam_sa", "tcam_mlpre"):
        found.update(subcircuits((ROOT / "spice" / f"{name}.spice").read_text()))
    return {name: [words for words in lines if not words[0].lower().startswith("c")]
            for name, lines in found.items()}


def typed_wiring(name, text=None):
    """{(net, other net): F} of the typed wiring capacitors in one block's subcircuit."""
    if text is None:
        text = (ROOT / "spice" / f"{name}.spice").read_text()
    lines = subcircuits(text)[name]
    caps = {}
    for words in lines:
        if words[0].lower().startswith("c"):
            if not words[3].endswith("f"):
                raise ValueError(f"not a typed wiring capacitor in fF: {' '.join(words)}")
            caps[(words[1], words[2])] = float(words[3][:-1]) * 1e-15
    return caps


def joined(lines):
    """The slice's devices with its input routes joined to their lines, as outside the core."""
    names = {"ml_in": "ml", "rml_in": "rml"}
    return [[names.get(word, word) for word in words] for words in lines]


def test_sense_slice_keeps_the_devices_of_tcam_sa_and_tcam_mlpre():
    found = blocks()
    slice_devices = devices(joined(found["tcam_sense_slice"]))
    served = devices(found["tcam_sa"] + found["tcam_mlpre"])
    assert len(slice_devices) == 13  # 11 of the latch, 2 of the precharge
    assert slice_devices == served


def test_a_changed_width_is_seen():
    found = blocks()
    changed = [list(words) for words in found["tcam_sa"]]
    changed[0] = [word.replace("w=2", "w=2.5") if word.startswith("w=") else word for word in changed[0]]
    assert devices(changed + found["tcam_mlpre"]) != devices(joined(found["tcam_sense_slice"]))


def test_a_device_without_junctions_is_refused():
    with pytest.raises(ValueError):
        devices([["xm1", "ml", "pre_n", "vdd", "vdd", "sky130_fd_pr__pfet_01v8", "w=1.26", "l=0.15"]])


def net_capacitance(text, net, apart_from=()):
    """Sum of the capacitors on net in a C-only extracted netlist (F), leaving out
    those to the nets in apart_from."""
    total, count = 0.0, 0
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("c") and net in words[1:3]:
            other = words[2] if words[1] == net else words[1]
            count += 1
            if other not in apart_from:
                total += float(words[3])
    if count == 0:
        raise ValueError(f"no capacitor on {net}")
    return total


def coupling(text, one, two):
    """Sum of the capacitors between two nets of an extracted netlist (F)."""
    return sum(float(words[3]) for words in (line.split() for line in text.splitlines())
               if len(words) >= 4 and words[0].lower().startswith("c") and {one, two} == set(words[1:3]))


def test_net_capacitance_known_answer():
    text = "Cw0 ml rml 1e-15\nCw1 vss ml 0.5e-15\nCw2 rml vss 3e-15\nX0 ml a b c nfet w=1\n"
    assert net_capacitance(text, "ml") == pytest.approx(1.5e-15)
    assert net_capacitance(text, "ml", apart_from=("rml",)) == pytest.approx(0.5e-15)
    assert coupling(text, "rml", "ml") == pytest.approx(1e-15)
    assert coupling(text, "ml", "sae_n") == 0
    with pytest.raises(ValueError):
        net_capacitance(text, "sae_n")


def test_typed_wiring_known_answer():
    caps = typed_wiring("tcam_sa")
    assert caps[("tail", "vss")] == pytest.approx(1.04e-15)
    assert caps[("ml", "sae_n")] == pytest.approx(0.361e-15)
    with pytest.raises(ValueError):
        typed_wiring("x", ".subckt x ml\ncbad ml vss 2e-15\n.ends x\n")


# tcam_sa's nets and their names in the extracted core: its ml and rml pins stand
# for the core's input routes
EXTRACTED_NETS = {"outp": "outp", "outn": "outn", "dp": "xslice_dp", "dn": "xslice_dn",
                  "tail": "xslice_tail", "ml": "ml_in", "rml": "rml_in", "sae_n": "sae_n"}
# In a drawn tile each route joins its own line, so its coupling to that line's
# other piece in the core is no load.
OWN_LINE = {"ml_in": ("ml",), "rml_in": ("rml",)}


def extracted_core():
    gds = ROOT / "build" / "gds" / "tcam_sense.gds"
    if shutil.which("signoff") is None or not gds.exists():
        pytest.fail("needs signoff and build/gds/tcam_sense.gds (make layout)")
    subprocess.run(["signoff", "extract", "signoff/tcam_sense.toml", "tcam_sense"], cwd=ROOT,
                   check=True, capture_output=True)
    return (ROOT / "build" / "extracted" / "tcam_sense.spice").read_text()


def test_typed_latch_wiring_matches_the_extracted_core():
    """tcam_sa's wiring stands for that of the drawn latch and its input routes:
    each node's whole capacitance within 5 %, and each coupling between two of its
    nodes within 5 % or 0.01 fF."""
    text = extracted_core()
    caps = typed_wiring("tcam_sa")
    totals = {}
    for (one, two), value in caps.items():
        for net in (one, two):
            if net in ("outp", "outn", "dp", "dn", "tail", "ml", "rml"):
                totals[net] = totals.get(net, 0.0) + value
        if two != "vss":
            extracted = coupling(text, EXTRACTED_NETS[one], EXTRACTED_NETS[two])
            assert value == pytest.approx(extracted, rel=0.05, abs=0.01e-15), (one, two)
    assert set(totals) == {"outp", "outn", "dp", "dn", "tail", "ml", "rml"}
    for net, typed in totals.items():
        name = EXTRACTED_NETS[net]
        extracted = net_capacitance(text, name, apart_from=OWN_LINE.get(name, ()))
        assert typed == pytest.approx(extracted, rel=0.05), net


def test_precharge_pad_matches_the_extracted_core():
    """tcam_mlpre's pad stands for the drawn core's ml net apart from its route."""
    text = extracted_core()
    (typed,) = typed_wiring("tcam_mlpre").values()
    assert net_capacitance(text, "ml", apart_from=("ml_in",)) == pytest.approx(typed, rel=0.05)
