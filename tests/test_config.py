"""The project's configuration against the specification and the kit.

The limits in project.toml [limits] are compared with the numbers read by regular expressions from
the specification's own sentences, so that a widened tolerance, or a changed specification, fails.
The corner names and the corner-to-Liberty pairs are compared with the specification and with the
kit's own OpenLane configuration, read here by a regular expression of this test's own; the slew
derate the project uses is compared with the kit's Liberty header, read the same way.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from usable_droop import config, kit

REPO = Path(__file__).resolve().parents[1]

NUM = r"(\d+(?:\.\d+)?)"

# Each sentence of the specification that states a limit: a label, a regular expression over the
# specification's text (whitespace collapsed), and for each group the project.toml [limits] key it
# gives and the factor from the specification's unit to that key's unit (% -> fraction, ps -> ns).
SENTENCES = [
    ("kit median, CI check",
     r"median error at most NUM% \(extracted netlists\) or NUM% \(plain\) against the kit's shipped timing tables",
     (("kit_median_extracted", 0.01), ("kit_median_plain", 0.01))),
    ("kit median, NLDM tables",
     r"The NLDM tables are compared with the kit's shipped tables at a NUM% median",
     (("kit_median_plain", 0.01),)),
    ("unseen points",
     r"the worst error, not the median, is at most NUM% or NUM ps, whichever is larger, over points that the fit never saw",
     (("unseen_rel", 0.01), ("unseen_abs_ns", 1e-3))),
    ("timed paths",
     r"\bNUM% over whole timed paths",
     (("timed_path_rel", 0.01),)),
    ("playback",
     r"must match the simulated output to within NUM% of the rail at every stored crossing",
     (("playback_rail", 0.01),)),
]

CORNER_SENTENCE = r"one Liberty file per cell and corner \((\w+), (\w+) and (\w+), from the combined sky130 library\)"


def _norm(text: str) -> str:
    return re.sub(r"\s+", " ", text.replace("\u2019", "'"))


def _pattern(rx: str) -> re.Pattern:
    return re.compile(rx.replace("NUM", NUM))


def spec_file(repo: Path) -> Path:
    """The specification document, in shared/specification beside the repository."""
    folder = Path(repo).parent / "shared" / "specification"
    if not folder.is_dir():
        raise FileNotFoundError(
            f"the specification folder {folder} is absent: shared/ must lie beside the repository "
            f"({Path(repo).parent}); the configuration cannot be checked without it")
    found = sorted(folder.glob("*specification*.md"))
    if len(found) != 1:
        raise FileNotFoundError(f"{folder} holds {len(found)} specification documents ({found}); expected one")
    return found[0]


def spec_limits(text: str) -> dict[str, list[tuple[str, float]]]:
    """project.toml key -> [(sentence label, value in the key's unit)] from the specification text.
    ValueError naming the sentence when one is not found."""
    t = _norm(text)
    out: dict[str, list[tuple[str, float]]] = {}
    for label, rx, keys in SENTENCES:
        ms = list(_pattern(rx).finditer(t))
        if not ms:
            raise ValueError(f"the specification's sentence for {label!r} was not found (pattern {rx!r})")
        for m in ms:
            for (key, factor), g in zip(keys, m.groups()):
                out.setdefault(key, []).append((label, float(g) * factor))
    return out


def compare_limits(text: str, limits: dict) -> list[str]:
    """Each difference between the specification's limits and `limits` (project.toml [limits])."""
    stated = spec_limits(text)
    diffs = []
    for key, values in stated.items():
        if key not in limits:
            diffs.append(f"{key}: the specification states it ({values[0][0]}) but project.toml has no such limit")
            continue
        for label, v in values:
            if not math.isclose(float(limits[key]), v, rel_tol=1e-9, abs_tol=0.0):
                diffs.append(f"{key}: project.toml has {limits[key]}, the specification's {label!r} gives {v}")
    for key in limits:
        if key not in stated:
            diffs.append(f"{key}: project.toml has this limit, the specification states it nowhere")
    return diffs


def spec_corners(text: str) -> list[str]:
    m = re.search(CORNER_SENTENCE, _norm(text))
    if not m:
        raise ValueError("the specification's sentence naming the corners was not found")
    return list(m.groups())


@pytest.fixture(scope="module")
def spec_text() -> str:
    try:
        return spec_file(REPO).read_text(encoding="utf-8")
    except FileNotFoundError as e:
        pytest.fail(str(e))


# ---------------------------------------------------------------- limits against the specification

def test_limits_equal_the_specification(spec_text):
    diffs = compare_limits(spec_text, config.limits())
    assert not diffs, "project.toml [limits] differs from the specification:\n" + "\n".join(diffs)


def test_every_limit_is_read_from_a_sentence(spec_text):
    stated = spec_limits(spec_text)
    assert set(stated) == set(config.limits())
    for key, values in stated.items():
        assert values and all(v > 0 for _, v in values), key


def _occurrences():
    return [(label, i) for label, _, keys in SENTENCES for i in range(len(keys))]


@pytest.mark.parametrize("label,group", _occurrences())
def test_changed_number_in_specification_is_detected(spec_text, label, group):
    rx, keys = next((rx, keys) for lab, rx, keys in SENTENCES if lab == label)
    t = _norm(spec_text)
    m = _pattern(rx).search(t)
    assert m, label
    old = m.group(group + 1)
    new = str(float(old) * 2 + 1)
    changed = t[: m.start(group + 1)] + new + t[m.end(group + 1):]
    diffs = compare_limits(changed, config.limits())
    key = keys[group][0]
    assert any(d.startswith(key + ":") and label in d for d in diffs), diffs


@pytest.mark.parametrize("key", sorted(config.limits()))
@pytest.mark.parametrize("factor", [1.5, 0.5])
def test_changed_project_limit_is_detected(spec_text, key, factor):
    widened = dict(config.limits())
    widened[key] = widened[key] * factor
    diffs = compare_limits(spec_text, widened)
    assert diffs and all(d.startswith(key + ":") for d in diffs), diffs


@pytest.mark.parametrize("key", sorted(config.limits()))
def test_limit_missing_from_project_is_detected(spec_text, key):
    fewer = {k: v for k, v in config.limits().items() if k != key}
    assert any(d.startswith(key + ":") for d in compare_limits(spec_text, fewer))


def test_limit_the_specification_lacks_is_detected(spec_text):
    more = dict(config.limits(), kit_median_widened=0.5)
    assert any(d.startswith("kit_median_widened:") for d in compare_limits(spec_text, more))


@pytest.mark.parametrize("label", [s[0] for s in SENTENCES])
def test_missing_sentence_fails(spec_text, label):
    rx = next(rx for lab, rx, _ in SENTENCES if lab == label)
    t = _norm(spec_text)
    cut = _pattern(rx).sub("", t)
    assert cut != t
    with pytest.raises(ValueError, match=re.escape(label)):
        compare_limits(cut, config.limits())


def test_reworded_number_fails(spec_text):
    t = _norm(spec_text).replace("25% (plain)", "25 percent (plain)")
    with pytest.raises(ValueError, match="kit median, CI check"):
        spec_limits(t)


def test_empty_specification_fails():
    with pytest.raises(ValueError):
        spec_limits("")


def test_absent_specification_folder_fails(tmp_path):
    repo = tmp_path / "main"
    repo.mkdir()
    with pytest.raises(FileNotFoundError, match="specification folder .* is absent"):
        spec_file(repo)


def test_empty_specification_folder_fails(tmp_path):
    repo = tmp_path / "main"
    repo.mkdir()
    (tmp_path / "shared" / "specification").mkdir(parents=True)
    with pytest.raises(FileNotFoundError, match="0 specification documents"):
        spec_file(repo)


# ---------------------------------------------------------------- corners

def test_corner_names_equal_the_specification(spec_text):
    names = spec_corners(spec_text)
    assert names == ["tt", "ff", "ss"]
    assert list(config.load()["corners"]) == names


def test_corner_sentence_missing_fails(spec_text):
    t = re.sub(CORNER_SENTENCE, "", _norm(spec_text))
    with pytest.raises(ValueError, match="corners"):
        spec_corners(t)


def test_corners_are_sections_of_the_model_library(spec_text):
    k = kit.find_kit()
    sections = set(re.findall(r"^\s*\.lib\s+(\w+)\s*$", k.model_lib.read_text(), re.M))
    missing = [c for c in spec_corners(spec_text) if c not in sections]
    assert not missing, f"{k.model_lib} has no section for {missing}"


# The kit's OpenLane configuration names its Liberty files by role; this test's own reading pairs
# each model corner with the role that "Facts about the kit and the tools on this machine" (section "The sky130 kit") gives it.
ROLE = {"tt": "LIB_TYPICAL", "ff": "LIB_FASTEST", "ss": "LIB_SLOWEST"}


def _openlane_libs(kit_obj) -> dict[str, Path]:
    text = kit_obj.openlane_config.read_text()
    raw = dict(re.findall(r'^\s*set\s+::env\((LIB_\w+)\)\s+"?([^"\n]+?)"?\s*$', text, re.M))
    subst = {"PDK_ROOT": str(kit_obj.root.parent), "PDK": kit_obj.name, "STD_CELL_LIBRARY": kit.LIBRARY}

    def resolve(v, depth=0):
        assert depth < 5, v
        v = v.strip()
        whole = re.fullmatch(r"\$::env\((LIB_\w+)\)", v)
        if whole:
            return resolve(raw[whole.group(1)], depth + 1)
        return re.sub(r"\$::env\((\w+)\)", lambda m: subst[m.group(1)], v)

    return {name: Path(resolve(v)) for name, v in raw.items()}


def test_corner_pairs_equal_the_kit_openlane_configuration():
    k = kit.find_kit()
    ol = _openlane_libs(k)
    pairs = kit.corner_pairs(k)
    assert sorted(pairs) == sorted(ROLE)
    for corner, var in ROLE.items():
        assert var in ol, f"{k.openlane_config} sets no {var}"
        assert pairs[corner] == ol[var], (corner, pairs[corner], ol[var])
        assert pairs[corner].is_file()
        # The file the role names is a Liberty of that process corner.
        assert pairs[corner].name.startswith(f"{kit.LIBRARY}__{corner}_"), pairs[corner].name


def test_corner_pairs_fail_on_a_configuration_lacking_a_corner(tmp_path):
    k = kit.find_kit()
    root = tmp_path / k.name
    cfg = root / "libs.tech" / "openlane" / kit.LIBRARY / "config.tcl"
    cfg.parent.mkdir(parents=True)
    text = k.openlane_config.read_text()
    cfg.write_text(re.sub(r"^\s*set\s+::env\(LIB_SLOWEST\).*$", "", text, flags=re.M))
    for p in kit.corner_pairs(k).values():
        q = root / p.relative_to(k.root)
        q.parent.mkdir(parents=True, exist_ok=True)
        q.write_text("")
    with pytest.raises(kit.KitError, match="LIB_SLOWEST"):
        kit.corner_pairs(kit.Kit(root, k.name))


# ---------------------------------------------------------------- slew derate and thresholds

def _header_value(path: Path, name: str) -> float:
    text = path.read_text()
    head = text[: re.search(r"^\s*cell\s*\(", text, re.M).start()]
    ms = re.findall(r"^\s*" + name + r"\s*:\s*([-\d.eE+]+)\s*;", head, re.M)
    assert len(ms) == 1, (path, name, ms)
    return float(ms[0])


@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
def test_slew_derate_used_equals_the_kit_header(corner):
    lib = kit.corner_pairs(kit.find_kit())[corner]
    h = kit.read_header(lib)
    derate = _header_value(lib, "slew_derate_from_library")
    lo = _header_value(lib, "slew_lower_threshold_pct_rise")
    hi = _header_value(lib, "slew_upper_threshold_pct_rise")
    assert h.slew_derate_from_library == derate
    # The ramp the decks use is derived from that derate and the slew thresholds.
    for slew in (0.01, 0.3, 1.5):
        assert math.isclose(h.full_ramp(slew), slew * derate / ((hi - lo) / 100.0), rel_tol=1e-12)


def _keys(d, prefix=""):
    for k, v in d.items():
        yield prefix + k
        if isinstance(v, dict):
            yield from _keys(v, prefix + k + ".")


def test_no_kit_header_value_is_typed_into_the_configuration():
    typed = [k for k in _keys(config.load()) if re.search(r"derate|threshold|time_unit|cap.*unit", k)]
    assert not typed, f"project.toml types in kit header values: {typed}"


# ---------------------------------------------------------------- timed path
# Place for the comparison of the timed path's SDC with the values the project's report states;
# no such comparison is written here yet.


def test_fractions_hold_kit_thresholds():
    """The stored fractions include the kit's delay and slew thresholds at every corner (read from each
    kit Liberty header), so that the Liberty tables come from the same crossings as the side file."""
    from usable_droop import config as cfg, kit as kitmod
    fr = [round(f, 12) for f in cfg.sweep()["fractions"]]
    assert fr == sorted(fr) and all(0 < f < 1 for f in fr)
    k = kitmod.find_kit()
    for corner, lib in kitmod.corner_pairs(k).items():
        h = kitmod.read_header(lib)
        for name in ("output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                     "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
            assert round(getattr(h, name) / 100, 12) in fr, (corner, name)


# --- the study's settings taken from the specification ---------------------------------------------

PAPER_SENTENCE = (r"Its 100 nm settings \(a (\d+(?:\.\d+)?) GHz clock, a (\d+(?:\.\d+)?) mV dip (\d+(?:\.\d+)?) ps "
                  r"wide\) are a stimulus to try and report on")


def paper_settings(text: str) -> tuple[float, float, float]:
    m = re.search(PAPER_SENTENCE, _norm(text))
    if not m:
        raise AssertionError("the specification's sentence on the paper's 100 nm settings is not found")
    return float(m.group(1)), float(m.group(2)) * 1e-3, float(m.group(3)) * 1e-3


def test_paper_stimulus_equals_the_specification(spec_text):
    """project.toml [study.paper]: the clock and the width are the specification's; its 100 mV dip is run
    with an equal bump (Vnoise 200 mV), and as the paper's Vnoise of 100 mV (50 + 50 mV) beside it."""
    ghz, dip_v, width_ns = paper_settings(spec_text)
    p = config.load()["study"]["paper"]
    assert p["clock_ghz"] == ghz
    assert p["width_ns"] == width_ns
    assert 2 * dip_v in p["vnoise_v"] and dip_v in p["vnoise_v"]
    assert config.load()["study"]["sweep"]["corners"] == list(config.load()["corners"])


def test_paper_sentence_changed_or_missing_fails(spec_text):
    t = _norm(spec_text)
    with pytest.raises(AssertionError, match="not found"):
        paper_settings(t.replace("a 1 GHz clock", "a one GHz clock"))
    changed = t.replace("a 100 mV dip 100 ps wide", "a 100 mV dip 50 ps wide")
    assert paper_settings(changed)[2] != config.load()["study"]["paper"]["width_ns"]


def test_study_sweep_meets_the_issue_minimum():
    """The sweep of dip delay x width x amplitude is at least 5 x 4 x 6 at tt, ff and ss."""
    sw = config.load()["study"]["sweep"]
    assert len(set(sw["start_ns"])) >= 5 and len(set(sw["width_ns"])) >= 4 and len(set(sw["amplitude_v"])) >= 6
    assert sw["corners"] == ["tt", "ff", "ss"]
