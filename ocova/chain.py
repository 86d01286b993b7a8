"""The chain bench's stimulus and its figures (benches/chain.sp).

python3 -m ocova.chain vectors FILE   writes the write-port stimulus that the deck's d_source
                                      reads (benches/chain.vec is this command's output)
python3 -m ocova.chain [FILE]         signoff post script: the gains from the deck's wave file

The stimulus, on the ramp logic's 20 MHz clock (rising edges at CLK_DELAY + k CLK_PERIOD):
reset, then a profile written and committed while idle (start code 0; segment 0 of SEG_LEN
clocks at slope 4095/256 codes a clock, so the code saturates at 1023 after 64 clocks; a
hold of HOLD clocks; the line period P = fire2_clk() - FIRE1_CLK and the wake lead W =
WAKE_LEAD of the logic's rule 8), a first fire, and a second fire WAIT_US after the return to
the start code. Every input changes at a falling clock edge, half a period from the edges
that sample it. The clocks (edge k at 10 ns + k 50 ns):

    4         the first edge out of reset (rst_n rises half a period before it)
    8 to 20   the writes, one every other clock: start, length, slope, hold, P = 193,
              W = 40, commit at 20 (1.01 us); the copy into the active bank at 21
    26        the first fire (1.31 us)
    149       the return to the start code (t = T+H+1 = 123, 7.46 us): ramping falls and
              pd rises (123 < P - W = 153)
    179       pd falls (t = P - W = 153, 8.96 us), 40 clocks (2 us) before the second fire
    219       the second fire (t = P = 193, 10.96 us)

The figures come from a 5 MHz tone's fundamental, by one-bin I/Q over whole periods of
outp - outn against the input:
- gain_low_db: code 0 (the start code), the last LOW_PERIODS periods before the first fire;
- gain_high_db: code 1023 (the DAC's input bits 10000_11111 throughout: the coarse field
  d9..d5 is Gray code, the logic's rule 7), the last HIGH_PERIODS periods before the return
  to the start code;
- gain_fire2_db: one period centred 0.2 us after the second fire (the clock edge at which
  `ramping` rises), and fire2_err_db = |gain_fire2_db - gain_low_db| (design review R23).
The deck runs vga2 with the same tone on both channels (vod is channel A, vod2 channel B);
gain_low_db and gain_high_db are the worse channel's, fire2_err_db the larger of the two
channels' errors, gain_fire2_db channel A's. No figure either unless pd (vpd, the level
shifter's output) rises once and falls once between the return and the second fire.
No figure is printed unless the logic's own outputs show the sequence (two fires, the return,
code 1023 held in the high window, code 0 in the low window), read from the ten shifted bits
cb0..cb9 with the coarse field decoded from Gray code.
"""
import os
import sys

import numpy as np

from ocova.linfit import TableError, read_table

CLK_PERIOD = 50e-9
CLK_DELAY = 10e-9
RESET_RELEASE_CLK = 4          # rst_n rises half a period before this edge
WRITE_CLK = 8                  # first write's edge
SEG_LEN = 72                   # clocks of segment 0
SEG_SLOPE = 4095               # 1/256 code a clock: 15.996 codes a clock
HOLD = 50                      # clocks at the top (2.5 us; the high window is its last 2 us)
FIRE1_CLK = 26                 # 1.31 us: the code-0 window ends here (the writes end at 1.01 us)
WAIT_US = 3.5                  # from the return to the second fire
WAKE_LEAD = 40                 # W: pd falls 2 us (the wake's budget) before the second fire
F_TONE = 5e6
LOW_PERIODS = 5
HIGH_PERIODS = 10
FIRE2_DELAY = 0.2e-6
GRID = 2e-9

# d_source columns, in the deck's order
COLUMNS = ["rst_n", "fire", "wr_en"] + [f"a{k}" for k in range(3, -1, -1)] + \
          [f"d{k}" for k in range(15, -1, -1)]


def return_clk():
    """Edge at which ramping falls and the code returns: the fire's edge + T + H + 1."""
    return FIRE1_CLK + SEG_LEN + HOLD + 1


def fire2_clk():
    return return_clk() + int(round(WAIT_US * 1e-6 / CLK_PERIOD))


def period():
    """P (rule 8): the clocks from the first fire to the second."""
    return fire2_clk() - FIRE1_CLK


def pd_rise_clk():
    """Edge after which pd is 1: the return, if it leaves time to sleep (rule 8)."""
    if not return_clk() - FIRE1_CLK < period() - WAKE_LEAD:
        raise ValueError("the line leaves no time to sleep before the wake lead")
    return return_clk()


def pd_fall_clk():
    """Edge after which pd is 0 again: t = P - W, WAKE_LEAD clocks before the second fire."""
    return FIRE1_CLK + period() - WAKE_LEAD


def writes():
    """(address, data) in order: start code, segment 0, the hold, P, W, commit."""
    return [(0, 0), (1, SEG_LEN), (2, SEG_SLOPE), (9, HOLD), (10, period()), (11, WAKE_LEAD),
            (15, 0)]


def events():
    """Input states from each falling edge on: list of (clock index, {column: bit})."""
    ev = [(-1, dict.fromkeys(COLUMNS, 0))]
    ev.append((RESET_RELEASE_CLK - 1, {"rst_n": 1}))
    idle = {"wr_en": 0, **{f"a{k}": 0 for k in range(4)}, **{f"d{k}": 0 for k in range(16)}}
    for n, (addr, data) in enumerate(writes()):
        k = WRITE_CLK + 2 * n
        state = {"wr_en": 1}
        state.update({f"a{b}": (addr >> b) & 1 for b in range(4)})
        state.update({f"d{b}": (data >> b) & 1 for b in range(16)})
        ev.append((k - 1, state))
        ev.append((k, dict(idle)))
    for k in (FIRE1_CLK, fire2_clk()):
        ev.append((k - 1, {"fire": 1}))
        ev.append((k, {"fire": 0}))
    return sorted(ev, key=lambda e: e[0])


def vector_text():
    lines = ["* Generated by python3 -m ocova.chain vectors (ocova/chain.py): the chain bench's",
             "* write-port stimulus for its d_source. Columns: time " + " ".join(COLUMNS)]
    state = dict.fromkeys(COLUMNS, 0)
    for k, change in events():
        state.update(change)
        t = 0.0 if k < 0 else CLK_DELAY + k * CLK_PERIOD + CLK_PERIOD / 2
        lines.append(f"{t:.4e} " + " ".join(f"{state[c]}s" for c in COLUMNS))
    return "\n".join(lines) + "\n"


def stop_time():
    return CLK_DELAY + fire2_clk() * CLK_PERIOD + 0.5e-6


# FIGURES
def tone_gain(t, vod, vin, t0, periods):
    """|fundamental of vod| / |fundamental of vin| over whole periods from t0, in dB."""
    n = int(round(periods / F_TONE / GRID))
    grid = t0 + np.arange(n) * GRID
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise ValueError(f"window {t0 * 1e6:.3f} us + {periods} periods is outside the run")
    ph = np.exp(-2j * np.pi * F_TONE * grid)
    out = np.abs(np.sum(np.interp(grid, t, vod) * ph))
    inp = np.abs(np.sum(np.interp(grid, t, vin) * ph))
    if not inp > 0:
        raise ValueError("no input tone")
    return 20 * np.log10(out / inp)


def rising_edges(t, x, level):
    hi = x > level
    k = np.nonzero(~hi[:-1] & hi[1:])[0]
    return t[k + 1]


def falling_edges(t, x, level):
    hi = x > level
    k = np.nonzero(hi[:-1] & ~hi[1:])[0]
    return t[k + 1]


def binary_code(bits):
    """The code as a number from the port's bits (the logic's rule 7): the coarse field
    bits[9:5] is Gray code, so b[k] is the XOR of g[k] and every g above it; the fine field
    bits[4:0] is binary."""
    g = bits >> 5
    coarse = g ^ (g >> 1) ^ (g >> 2) ^ (g >> 3) ^ (g >> 4)
    return coarse << 5 | bits & 0x1F


def codes(tab, level):
    """The logic's code at every time point, as a number, from the level shifters' outputs
    (the DAC's input bits)."""
    c = np.zeros(tab["time"].size, dtype=int)
    for b in range(10):
        c += (tab[f"cb{b}"] > level).astype(int) << b
    return binary_code(c)


def figures(tab, vdd, vddl):
    t = tab["time"]
    if not np.all(np.diff(t) > 0):
        raise ValueError("time is not strictly increasing")
    fires = rising_edges(t, tab["vramp"], vddl / 2)
    rets = falling_edges(t, tab["vramp"], vddl / 2)
    if fires.size != 2 or rets.size != 1 or not fires[0] < rets[0] < fires[1]:
        raise ValueError(f"ramping shows fires at {fires * 1e6} us and returns at "
                         f"{rets * 1e6} us, not fire, return, fire")
    code = codes(tab, vdd / 2)
    pd_up = rising_edges(t, tab["vpd"], vdd / 2)
    pd_dn = falling_edges(t, tab["vpd"], vdd / 2)
    if pd_up.size != 1 or pd_dn.size != 1 or not rets[0] < pd_up[0] < pd_dn[0] < fires[1]:
        raise ValueError(f"pd rises at {pd_up * 1e6} us and falls at {pd_dn * 1e6} us, not once "
                         f"each between the return and the second fire")
    lo0 = fires[0] - LOW_PERIODS / F_TONE - 0.05e-6
    hi0 = rets[0] - HIGH_PERIODS / F_TONE - 0.05e-6
    f20 = fires[1] + FIRE2_DELAY - 0.5 / F_TONE

    def window_codes(t0, periods):
        w = (t >= t0) & (t <= t0 + periods / F_TONE)
        return set(code[w].tolist())

    if window_codes(lo0, LOW_PERIODS) != {0}:
        raise ValueError(f"codes {sorted(window_codes(lo0, LOW_PERIODS))} in the low window, not 0")
    if window_codes(hi0, HIGH_PERIODS) != {1023}:
        raise ValueError("the high window does not hold code 1023 throughout")
    # channel A (ctrl's replica on its inputs) and channel B, each against the same tone
    gains = {}
    for ch in ("vod", "vod2"):
        gains[ch] = (tone_gain(t, tab[ch], tab["vin_d"], lo0, LOW_PERIODS),
                     tone_gain(t, tab[ch], tab["vin_d"], hi0, HIGH_PERIODS),
                     tone_gain(t, tab[ch], tab["vin_d"], f20, 1),
                     tone_gain(t, tab[ch], tab["vin_d"], fires[1] - 1 / F_TONE - 0.05e-6, 1))
    (g_lo, g_hi, g_f2, g_pre2), (g_lo2, g_hi2, g_f22, g_pre22) = gains["vod"], gains["vod2"]
    notes = [f"fires at {fires[0] * 1e6:.3f} and {fires[1] * 1e6:.3f} us, return at "
             f"{rets[0] * 1e6:.3f} us; pd set at {pd_up[0] * 1e6:.3f} us, released at "
             f"{pd_dn[0] * 1e6:.3f} us ({(fires[1] - pd_dn[0]) * 1e6:.3f} us before the second fire)",
             f"channel A: low {g_lo:.3f}, high {g_hi:.3f}, 0.2 us after the second fire "
             f"{g_f2:.3f}, one period before it {g_pre2:.3f} dB",
             f"channel B: low {g_lo2:.3f}, high {g_hi2:.3f}, 0.2 us after the second fire "
             f"{g_f22:.3f}, one period before it {g_pre22:.3f} dB",
             f"codes in the window after the second fire: "
             f"{min(window_codes(f20, 1))} to {max(window_codes(f20, 1))}"]
    # the rows hold the worse channel
    vals = {"gain_low_db": max(g_lo, g_lo2), "gain_high_db": min(g_hi, g_hi2),
            "gain_fire2_db": g_f2,
            "fire2_err_db": max(abs(g_f2 - g_lo), abs(g_f22 - g_lo2))}
    return vals, notes


WAVE_COLUMNS = ["time", "vod", "vod2", "vin_d", "vramp", "vctl", "vpd"] + [f"cb{b}" for b in range(10)]


def main(argv):
    if argv[:1] == ["vectors"]:
        if len(argv) != 2:
            sys.exit("usage: python3 -m ocova.chain vectors FILE")
        with open(argv[1], "w") as fh:
            fh.write(vector_text())
        return
    name = argv[0] if argv else "chain_wave.txt"
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except (KeyError, ValueError) as exc:
        sys.exit(f"chain: supply not known from the environment: {exc}")
    try:
        tab = read_table(path, WAVE_COLUMNS)
        vals, notes = figures(tab, vdd, vddl)
    except (OSError, TableError, ValueError) as exc:
        sys.exit(f"chain: {path}: {exc}: no figure")
    for n in notes:
        print(n)
    for k, v in vals.items():
        print(f"{k} = {v:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
