"""The chain bench's stimulus and post script (ocova/chain.py)."""
import os
import subprocess
import sys

import numpy as np
import pytest

from ocova import chain, ramp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD, VDDL = 3.3, 1.2


def test_committed_vectors_are_the_generators():
    with open(os.path.join(ROOT, "benches", "chain.vec")) as fh:
        assert fh.read() == chain.vector_text()


def test_vectors_change_at_falling_edges_and_write_the_profile():
    rows = [ln.split() for ln in chain.vector_text().splitlines() if not ln.startswith("*")]
    cols = chain.COLUMNS
    writes = []
    for r in rows:
        t = float(r[0])
        if t > 0:
            # half a period after a rising edge
            phase = ((t - chain.CLK_DELAY) / chain.CLK_PERIOD) % 1
            assert abs(phase - 0.5) < 1e-6
        bits = {c: int(v[0]) for c, v in zip(cols, r[1:])}
        if bits["wr_en"]:
            addr = sum(bits[f"a{b}"] << b for b in range(4))
            data = sum(bits[f"d{b}"] << b for b in range(16))
            writes.append((addr, data))
    assert writes == chain.writes()
    assert writes[-1][0] == 15
    # the line period from fire to fire and a wake lead of 2 us (rule 8 of the logic)
    assert (10, chain.fire2_clk() - chain.FIRE1_CLK) in writes and (11, 40) in writes
    assert chain.period() == 193


def test_chain_stimulus_sets_pd_at_the_documented_clocks():
    """ocova.chain's profile (P = 193, W = 40) in the model: pd after the return at clock
    149 (7.46 us) until clock 179 (8.96 us), 40 clocks before the second fire at 219."""
    state, stim = {}, []
    events = chain.events()
    for k in range(chain.fire2_clk() + 10):
        for idx, change in events:                  # sampled at edge idx + 1
            if idx == k - 1:
                state.update(change)
        a = sum(state[f"a{b}"] << b for b in range(4))
        d = sum(state[f"d{b}"] << b for b in range(16))
        stim.append(ramp.Cycle(state["rst_n"], state["fire"], state["wr_en"], a, d))
    out = ramp.run(stim)
    assert ramp.pd_edges(out) == ([149], [179])
    assert (chain.pd_rise_clk(), chain.pd_fall_clk(), chain.fire2_clk()) == (149, 179, 219)
    assert out[149][1] == 0 and out[148][1] == 1 and out[219][1] == 1 and out[218][1] == 0
    assert chain.pd_rise_clk() == chain.return_clk()
    assert chain.fire2_clk() - chain.pd_fall_clk() == chain.WAKE_LEAD == 40


def synthetic(g_lo=-20.0, g_hi=28.0, g_f2=-19.5, fires=2, hold_code=1023,
              encode=ramp.port_code, b_shift=0.0, pd=True):
    """A wave file's columns as the deck writes them, with known tone gains (channel B's
    b_shift dB above A's after the second fire); the code bits as the logic's port carries
    them (encode); pd set from the return to 2 us before the second fire (pd)."""
    t = np.arange(0, chain.stop_time(), 1e-9)
    f1 = chain.CLK_DELAY + chain.FIRE1_CLK * chain.CLK_PERIOD
    ret = chain.CLK_DELAY + chain.return_clk() * chain.CLK_PERIOD
    f2 = chain.CLK_DELAY + chain.fire2_clk() * chain.CLK_PERIOD
    vin = 5e-3 * np.sin(2 * np.pi * chain.F_TONE * t)
    ramping = ((t >= f1) & (t < ret)) | ((t >= f2) & (fires == 2))
    code = np.where((t >= f1 + 3.3e-6) & (t < ret), hold_code, 0)
    code = np.where((t >= f1) & (t < f1 + 3.3e-6), 500, code)
    gain = np.where(t < f1, g_lo, np.where(t < ret, g_hi, np.where(t < f2, g_lo, g_f2)))
    gain2 = gain + np.where(t >= f2, b_shift, 0.0)
    pdv = ((t >= ret + 0.01e-6) & (t < f2 - 2e-6)) * VDD if pd else 0 * t
    tab = {"time": t, "vod": vin * 10 ** (gain / 20), "vod2": vin * 10 ** (gain2 / 20),
           "vin_d": vin, "vramp": ramping * VDDL, "vctl": code * 2.7 / 1024, "vpd": pdv}
    bits = encode(code)
    for b in range(10):
        tab[f"cb{b}"] = ((bits >> b) & 1) * VDD
    return tab


@pytest.mark.parametrize("bits,code", [
    (0b00000_00000, 0),
    (0b01000_11111, 511),
    (0b11000_00000, 512),
    (0b10000_11111, 1023),
    (0b11111_11111, 703),               # every bit high is not the top code any more
])
def test_binary_code_known_values(bits, code):
    assert chain.binary_code(bits) == code


def test_binary_code_undoes_the_port_code():
    b = np.arange(1024)
    assert np.array_equal(chain.binary_code(ramp.port_code(b)), b)
    assert [chain.binary_code(ramp.port_code(int(x))) for x in b] == list(range(1024))


def test_codes_read_the_top_code_from_its_bits():
    tab = synthetic()
    t = tab["time"]
    ret = chain.CLK_DELAY + chain.return_clk() * chain.CLK_PERIOD
    w = (t > ret - 1e-6) & (t < ret)                # the last microsecond of the hold
    assert set(tab["cb9"][w]) == {VDD} and set(tab["cb8"][w]) == {0}
    assert set(chain.codes(tab, VDD / 2)[w].tolist()) == {1023}


def test_known_gains():
    vals, _ = chain.figures(synthetic(), VDD, VDDL)
    assert vals["gain_low_db"] == pytest.approx(-20.0, abs=0.01)
    assert vals["gain_high_db"] == pytest.approx(28.0, abs=0.01)
    assert vals["gain_fire2_db"] == pytest.approx(-19.5, abs=0.01)
    assert vals["fire2_err_db"] == pytest.approx(0.5, abs=0.02)


def test_the_worse_channel_sets_the_fire2_error():
    vals, notes = chain.figures(synthetic(b_shift=0.7), VDD, VDDL)
    assert vals["fire2_err_db"] == pytest.approx(1.2, abs=0.02)
    assert any(n.startswith("channel B") for n in notes)


def test_no_power_down_between_the_lines_gives_no_figure():
    with pytest.raises(ValueError, match="pd"):
        chain.figures(synthetic(pd=False), VDD, VDDL)


def test_a_missing_fire_gives_no_figure():
    with pytest.raises(ValueError):
        chain.figures(synthetic(fires=1), VDD, VDDL)


def test_a_top_short_of_1023_gives_no_figure():
    with pytest.raises(ValueError):
        chain.figures(synthetic(hold_code=1015), VDD, VDDL)


def test_binary_coarse_bits_give_no_figure():
    """Logic that drove its coarse field binary (every bit high at the top) reads as 703."""
    with pytest.raises(ValueError, match="1023"):
        chain.figures(synthetic(encode=lambda c: c), VDD, VDDL)


def write_wave(path, tab, cut=False):
    cols = chain.WAVE_COLUMNS
    arr = np.column_stack([tab[c] for c in cols])[::4]
    text = " ".join(cols) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in r) for r in arr) + "\n"
    if cut:
        text = text[: len(text) // 2]
    path.write_text(text)


def run_post(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD), SIGNOFF_VDDL=str(VDDL),
               PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "ocova.chain", "chain_wave.txt"], env=env,
                          capture_output=True, text=True, cwd=ROOT)


def test_post_prints_the_figures(tmp_path):
    write_wave(tmp_path / "chain_wave.txt", synthetic())
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stderr
    assert "gain_high_db = 28.0" in r.stdout


def test_post_fails_on_a_cut_file(tmp_path):
    write_wave(tmp_path / "chain_wave.txt", synthetic(), cut=True)
    r = run_post(tmp_path)
    assert r.returncode != 0
    assert "_db =" not in r.stdout


def test_post_fails_on_a_missing_file(tmp_path):
    r = run_post(tmp_path)
    assert r.returncode != 0
