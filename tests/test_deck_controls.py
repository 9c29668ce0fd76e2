# ------------------------------------------------------------------------------
# test_deck_controls.py    control blocks of the stab and power decks in ngspice
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def section(deck, title, following):
    """Control lines of a deck from one ruled title to the next one."""
    text = (ROOT / "benches" / deck).read_text()
    start = text.index(f"* {title}\n")
    end = text.index(f"* {following}", start)
    lines = text[start:end].splitlines()
    return "\n".join(line for line in lines[2:] if not line.startswith("* ---"))


def control(deck):
    text = (ROOT / "benches" / deck).read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run_ngspice(folder, text):
    deck = folder / "deck.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            printed[match.group(1)] = float(match.group(2))
    return printed, done.stdout


# ------------------------------------------------------------------------------
# Worse phase of the stab decks
# ------------------------------------------------------------------------------

def pick(folder, deck, p1, p2):
    figures = "\n".join(
        f"let {name}_{phase} = {value}"
        for phase, values in (("p1", p1), ("p2", p2))
        for name, value in zip(("spread_ratio", "q", "a0_db", "beta"), values))
    block = section(deck, "Worse phase, the one nearer a limit", "Response driven")
    text = (f"pick\nv1 1 0 1\nr1 1 0 1k\n.control\nset num_threads=1\nop\n{figures}\n"
            f"{block}\n.endc\n.end\n")
    printed, _ = run_ngspice(folder, text)
    return printed


@pytest.mark.parametrize("deck, settling", [("stab_in.sp", "p1"), ("stab_out.sp", "p2")])
def test_stab_picks_the_phase_nearer_a_limit(tmp_path, deck, settling):
    other = "p2" if settling == "p1" else "p1"
    # spread 3.8 (0.2 from 4) against 2.5 (0.5 from 2); q 0.52 against 0.69
    near = {"spread": 3.8, "q": 0.69}
    far = {"spread": 2.5, "q": 0.52}
    for first, second in ((near, far), (far, near)):
        values = {settling: (first["spread"], first["q"], 61.0, 0.75),
                  other: (second["spread"], second["q"], 58.0, 0.89)}
        printed = pick(tmp_path, deck, values["p1"], values["p2"])
        assert printed["spread_ratio"] == pytest.approx(3.8)
        assert printed["q"] == pytest.approx(0.69)
        # the model's figures stay those of the settling phase
        assert printed["a0_db"] == pytest.approx(61.0)
        assert printed["beta"] == pytest.approx(0.75)


def test_stab_pick_is_per_figure(tmp_path):
    # p2 is nearer on spread (2.1), p1 on q (0.51)
    printed = pick(tmp_path, "stab_in.sp", (3.0, 0.51, 61.0, 0.75), (2.1, 0.6, 58.0, 0.89))
    assert printed["spread_ratio"] == pytest.approx(2.1)
    assert printed["q"] == pytest.approx(0.51)


# ------------------------------------------------------------------------------
# Power windows
# ------------------------------------------------------------------------------
# Sources stand in for the logic's outputs: a strobe every 64 us, az from the
# middle of each slot, done at `done_at`. A 10 kOhm load draws 144 uW at 1.2 V,
# and an extra current can start after done.

def power_run(folder, done_at=450e-6, first_strobe=19e-6, extra_after=0.0, stop=470e-6):
    body = control("power.sp").replace("tran 5n 470u 0 20n", f"tran 5n {stop:g} 0 20n")
    body = body.replace("save i(vsup) v(vdd) v(done) v(xdut.strobe) v(xdut.az)", "save all")
    text = f"""power windows
vsup vdd 0 1.2
rload vdd 0 10k
iextra vdd 0 pwl(0 0 {done_at + 2e-6:g} 0 {done_at + 2.001e-6:g} {extra_after:g})
vstrobe xdut.strobe 0 pulse(0 1.2 {first_strobe:g} 2n 2n 1u 64u)
vaz xdut.az 0 pulse(0 1.2 {first_strobe - 18e-6:g} 2n 2n 16u 64u)
vdone done 0 pwl(0 0 {done_at:g} 0 {done_at + 2e-9:g} 1.2)
{body}
.end
"""
    return run_ngspice(folder, text)


def test_power_of_a_known_load(tmp_path):
    printed, _ = power_run(tmp_path)
    assert printed["slot_uw"] == pytest.approx(144, rel=1e-3)
    assert printed["after_done_uw"] == pytest.approx(144, rel=1e-3)
    assert printed["power_uw"] == pytest.approx(144, rel=1e-3)
    assert printed["slot_us"] == pytest.approx(64, abs=0.05)
    assert printed["done_us"] == pytest.approx(450, abs=0.01)


def test_power_takes_the_larger_window(tmp_path):
    # 0.1 mA from 2 us after done, over 15 of the window's 16 us
    printed, _ = power_run(tmp_path, extra_after=0.1e-3)
    assert printed["after_done_uw"] == pytest.approx(144 + 120 * 15 / 16, rel=2e-3)
    assert printed["power_uw"] == printed["after_done_uw"]
    assert printed["slot_uw"] == pytest.approx(144, rel=1e-3)


@pytest.mark.parametrize("case", [dict(done_at=460e-6), dict(first_strobe=430e-6),
                                  dict(done_at=700e-6)])
def test_power_without_a_whole_window_prints_no_figure(tmp_path, case):
    printed, output = power_run(tmp_path, **case)
    assert "power_uw" not in printed
    assert "power: no whole slot" in output
