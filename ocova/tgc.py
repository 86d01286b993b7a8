"""TGC replay: a synthetic echo record through the VGA's time-varying gain, by the model over
100 us and by the transistors over a few echoes of it (the architecture, Model, tables and
tests, and "Two channels, power-down, the model's level term (phase 5)"; the specification's
100 us TGC ramp).

The replay is the model's small-signal A(vctrl, f) frame by frame, with the model's level term
on top of it (ocova/model.py): the echo's level X(t) = |x_a(t)|, the input's analytic signal,
and its phase phi(t) give at each sample

    y(t) = Re{ y_a(t) c_1(t) } + sum_{k=2..6} Re{ out_k(t) e^{j k phi(t)} }
    c_1  = A(vctrl, F0, X) / A(vctrl, F0)            (the describing function's gain change)
    out_k                                          (harmonic k of the same solution, at k F0)

y_a being the analytic signal of the small-signal replay. The level moves with the echo's
envelope, slowly against the 5 MHz carrier, so the solution for a sine holds sample by sample;
the third harmonic (15 MHz) lies inside the envelope band and rides on the echo's peak.
"""

from __future__ import annotations

import argparse
import datetime
import json
import os
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from ocova import linfit, raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "tgc.sp")

# TISSUE
C_TISSUE = 1540.0           # m/s, soft tissue
ALPHA_DB = 0.5              # dB/cm/MHz, one way, linear in frequency
T_RECORD = 100e-6           # round trip to 7.7 cm
Z_RECORD = C_TISSUE * T_RECORD / 2

# PULSE
F0 = 5e6
SIGMA_T = 0.25e-6           # Gaussian envelope: 3 cycles and 1.5 MHz at -6 dB

# RECORD
FS = 200e6                  # 40 samples a period at F0; the PWL's droop is 0.02 dB there
N_ECHO = 40                 # one scatterer every 2.5 us of round trip
JITTER = 0.4e-6             # s each way: echoes at least 1.7 us apart
SEED = 20261223
OUT_MVPPD = 100.0           # compensated echo at the output, peak to peak differential

# REPLAY
HOP = 1e-6                  # frame step; the ramp moves 0.4 dB in it
BAND = (1e6, 20e6)          # envelope detection band, both records alike
LAW_STEP = 0.05             # V, the gain bench's grid
VCTRL_MAX = 3.3
F_A = (0.5e6, 30e6)         # A outside it multiplies nothing of the record

KMAX_REPLAY = int(F_A[1] // F0)   # harmonics up to 30 MHz, where A still multiplies

# TRANSISTOR STRETCH
STRETCH_AT = 50e-6          # mid record, mid gain
STRETCH_ECHOES = 3
AGREE_DB = 0.5              # the specification's model agreement


class TranError(RuntimeError):
    """The transistor run failed, or its output is missing or cut off."""


# ---------------------------------------------------------------- THE ECHO RECORD

def attenuation_db(f, z):
    """Round-trip loss in dB at frequency f (Hz) for a scatterer at depth z (m)."""
    return ALPHA_DB * (np.asarray(f, dtype=float) / 1e6) * (2 * np.asarray(z) * 100)


def pulse_spectrum(f):
    """Spectrum of the transmitted echo, exp(-t^2/2 sigma^2) cos(2 pi F0 t), centred at t = 0
    (both sidebands, unit peak in time)."""
    f = np.abs(np.asarray(f, dtype=float))
    g = lambda d: np.exp(-2 * (np.pi * SIGMA_T * d) ** 2)  # noqa: E731
    return np.sqrt(2 * np.pi) * SIGMA_T / 2 * (g(f - F0) + g(f + F0))


def scatterer_depths(seed=SEED, n=N_ECHO):
    """Equal scatterers on a jittered grid of round-trip time over the record."""
    rng = np.random.default_rng(seed)
    step = T_RECORD / n
    t = (np.arange(n) + 0.5) * step + JITTER * rng.uniform(-1, 1, n)
    return C_TISSUE * t / 2


@dataclass
class Record:
    t: np.ndarray           # s, from the transmit
    x: np.ndarray           # V, differential at vin
    depths: np.ndarray      # m
    amp: float              # V, peak of an echo from depth 0

    @property
    def arrivals(self):
        return 2 * self.depths / C_TISSUE

    @property
    def fs(self):
        return 1 / (self.t[1] - self.t[0])


def echo_record(depths, amp=1.0, fs=FS, t_len=T_RECORD):
    """Sum of echoes, each the pulse delayed to its round trip and attenuated in frequency."""
    n = int(round(t_len * fs))
    pad = int(round(4e-6 * fs))                   # tails of the last echoes stay unwrapped
    nfft = n + pad
    f = np.fft.rfftfreq(nfft, 1 / fs)
    spec = np.zeros(f.size, dtype=complex)
    p = pulse_spectrum(f) * fs
    for z in np.atleast_1d(depths):
        tau = 2 * z / C_TISSUE
        spec += p * 10 ** (-attenuation_db(f, z) / 20) * np.exp(-2j * np.pi * f * tau)
    x = np.fft.irfft(spec, nfft)[:n]
    return Record(np.arange(n) / fs, amp * x, np.atleast_1d(depths).astype(float), amp)


def echo_loss_db(z, fs=FS):
    """Fall of an echo's envelope peak from depth 0 to depth z: the attenuation at F0, less
    what the shift of its spectrum to lower frequencies gives back."""
    n = int(round(6e-6 * fs))
    f = np.fft.rfftfreq(n, 1 / fs)
    near = pulse_spectrum(f) * fs * np.exp(-2j * np.pi * f * 3e-6)
    far = near * 10 ** (-attenuation_db(f, z) / 20)
    pk = [envelope(np.fft.irfft(s, n), fs, band=None).max() for s in (near, far)]
    return float(20 * np.log10(pk[0] / pk[1]))


# ---------------------------------------------------------------- ENVELOPE AND ECHO PEAKS

def envelope(y, fs, band=BAND):
    """|analytic signal| of y, from the positive-frequency band only."""
    n = len(y)
    f = np.fft.fftfreq(n, 1 / fs)
    spec = np.fft.fft(y)
    keep = f > 0
    if band is not None:
        keep &= (f >= band[0]) & (f <= band[1])
    return np.abs(np.fft.ifft(np.where(keep, 2 * spec, 0)))


def echo_peaks(env, t, arrivals, half=0.6e-6):
    """Envelope peak around each arrival whose window lies inside t; (index, peak) lists."""
    idx, pk = [], []
    for k, ta in enumerate(arrivals):
        if ta - half < t[0] or ta + half > t[-1]:
            continue
        w = (t >= ta - half) & (t <= ta + half)
        idx.append(k)
        pk.append(env[w].max())
    return np.array(idx, dtype=int), np.array(pk)


def spread_db(peaks):
    peaks = np.asarray(peaks, dtype=float)
    if peaks.size < 2 or not np.all(peaks > 0):
        raise ValueError("fewer than two echo peaks, or a nil one")
    return float(20 * np.log10(peaks.max() / peaks.min()))


# ---------------------------------------------------------------- THE RAMP

@dataclass
class Ramp:
    v_start: float
    v_end: float
    t_len: float = T_RECORD

    def __call__(self, t):
        return self.v_start + (self.v_end - self.v_start) * np.asarray(t) / self.t_len


@dataclass
class Law:
    vctrl: np.ndarray
    gain_db: np.ndarray
    span: linfit.LinSpan    # the fitted line over the widest linear run


def model_law(model, f=F0, step=LAW_STEP):
    v = np.round(np.arange(0, VCTRL_MAX + step / 2, step), 6)
    g = 20 * np.log10(np.abs(model.gain(v, f)))
    return Law(v, g, linfit.lin_span_db(v, g))


def matched_ramp(law, rise_db, t_len=T_RECORD):
    """The ramp whose fitted gain rises by rise_db, centred on the linear run."""
    slope = law.span.slope
    if not slope > 0:
        raise ValueError(f"gain law falls with vctrl ({slope:.3g} dB/V)")
    dv = rise_db / slope
    if dv > VCTRL_MAX:
        raise ValueError(f"a {rise_db:.1f} dB ramp needs {dv:.2f} V of vctrl")
    mid = (law.vctrl[law.span.start] + law.vctrl[law.span.end]) / 2
    v0 = min(max(mid - dv / 2, 0.0), VCTRL_MAX - dv)
    return Ramp(float(v0), float(v0 + dv), t_len)


# ---------------------------------------------------------------- REPLAY THROUGH THE MODEL

def replay(x, fs, vctrl, model, hop=HOP):
    """Short-time frequency-domain product: Hann frames of two hops, each multiplied in
    frequency by A(vctrl at the frame's centre, f), added back. The pulse spans 3 to 7 MHz,
    where the output pole and the C_s floor tilt A, so one frequency would not do; the gain
    moves slowly against a frame."""
    x = np.asarray(x, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    h = int(round(hop * fs))
    n = x.size
    xp = np.concatenate([np.zeros(h), x, np.zeros(2 * h)])
    vp = np.concatenate([np.full(h, vctrl[0]), vctrl, np.full(2 * h, vctrl[-1])])
    win = np.sin(np.pi * np.arange(2 * h) / (2 * h)) ** 2     # periodic Hann, sums to 1
    nfft = 8 * h                                               # room for A's response
    f = np.fft.rfftfreq(nfft, 1 / fs)
    starts = np.arange(0, n + h, h)
    vc = vp[np.minimum(starts + h, vp.size - 1)]
    a = np.zeros((starts.size, f.size), dtype=complex)
    for i in np.flatnonzero((f >= F_A[0]) & (f <= F_A[1])):
        a[:, i] = model.gain(vc, f[i])
    y = np.zeros(xp.size + nfft)
    for m, s in enumerate(starts):
        seg = xp[s:s + 2 * h] * win
        y[s:s + nfft] += np.fft.irfft(np.fft.rfft(seg, nfft) * a[m], nfft)
    return y[h:h + n]


def analytic(y, fs, band=None):
    """The analytic signal of y: its positive frequencies doubled, DC and Nyquist kept once
    (so that its real part is y), or only the positive frequencies within band if given."""
    n = len(y)
    f = np.fft.fftfreq(n, 1 / fs)
    spec = np.fft.fft(y)
    if band is not None:
        return np.fft.ifft(np.where((f >= band[0]) & (f <= band[1]), 2 * spec, 0))
    gain = np.where(f > 0, 2.0, 0.0)
    gain[0] = 1.0
    if n % 2 == 0:
        gain[n // 2] = 1.0
    return np.fft.ifft(gain * spec)


def level_replay(x, fs, vctrl, model, y_lin, f0=F0, kmax=KMAX_REPLAY):
    """The model's level term on the small-signal replay y_lin of x (the module's equations)."""
    xa = analytic(np.asarray(x, dtype=float), fs, F_A)
    level, phi = np.abs(xa), np.angle(xa)
    c1, out = model.level_terms(np.asarray(vctrl, dtype=float), f0, level, kmax)
    y = np.real(analytic(np.asarray(y_lin, dtype=float), fs) * c1)
    for k in range(2, kmax + 1):
        y += np.real(out[:, k] * np.exp(1j * k * phi))
    return y


@dataclass
class Replay:
    record: Record
    ramp: Ramp
    law: Law
    rise_db: float
    vctrl: np.ndarray
    y: np.ndarray               # with the level term
    y_lin: np.ndarray           # small-signal
    raw_peaks: np.ndarray
    out_peaks: np.ndarray
    lin_peaks: np.ndarray
    idx: np.ndarray

    @property
    def spread_db(self):
        return spread_db(self.out_peaks)


def tgc_replay(model, ramp=None, out_mvppd=OUT_MVPPD, seed=SEED):
    """The 100 us replay: record, ramp (matched unless given), compensated record."""
    law = model_law(model)
    rise = echo_loss_db(Z_RECORD)
    if ramp is None:
        ramp = matched_ramp(law, rise)
    a_start = abs(model.gain(np.array([ramp.v_start]), F0)[0])
    amp = out_mvppd / 2e3 / a_start
    rec = echo_record(scatterer_depths(seed), amp)
    vc = ramp(rec.t)
    y_lin = replay(rec.x, rec.fs, vc, model)
    y = level_replay(rec.x, rec.fs, vc, model, y_lin)
    idx, raw_pk = echo_peaks(envelope(rec.x, rec.fs), rec.t, rec.arrivals)
    idx2, out_pk = echo_peaks(envelope(y, rec.fs), rec.t, rec.arrivals)
    idx3, lin_pk = echo_peaks(envelope(y_lin, rec.fs), rec.t, rec.arrivals)
    assert np.array_equal(idx, idx2) and np.array_equal(idx, idx3)
    return Replay(rec, ramp, law, rise, vc, y, y_lin, raw_pk, out_pk, lin_pk, idx)


# ---------------------------------------------------------------- THE TRANSISTOR STRETCH

@dataclass
class Stretch:
    i0: int                 # first sample of the record
    i1: int                 # one past the last
    echoes: np.ndarray      # indices of the echoes inside


def pick_stretch(rec, at=STRETCH_AT, n=STRETCH_ECHOES):
    """n echoes from the first arrival after `at`, cut half-way between neighbours."""
    ta = rec.arrivals
    k0 = int(np.searchsorted(ta, at))
    if k0 < 1 or k0 + n >= ta.size:
        raise ValueError(f"no {n} echoes with neighbours after {at * 1e6:g} us")
    t0 = (ta[k0 - 1] + ta[k0]) / 2
    t1 = (ta[k0 + n - 1] + ta[k0 + n]) / 2
    i0, i1 = int(round(t0 * rec.fs)), int(round(t1 * rec.fs)) + 1
    return Stretch(i0, i1, np.arange(k0, k0 + n))


def write_stretch(path, rec, st, ramp, header, netlist):
    """The deck's inputs: the kit and cells, the record on vin, the ramp's ends."""
    t = rec.t[st.i0:st.i1] - rec.t[st.i0]
    x = rec.x[st.i0:st.i1]
    v0, v1 = float(ramp(rec.t[st.i0])), float(ramp(rec.t[st.i1 - 1]))
    lines = ["* tgc stretch: written by ocova.tgc",
             f".include {header}", f".include {netlist}",
             f".param vctrl={v0:.9g}",
             f".csparam v_start={v0:.9g}",
             f".csparam v_end={v1:.9g}",
             f".csparam t_end={t[-1]:.9g}",
             "VIN vin 0 dc 0 pwl("]
    lines += [f"+ {ti:.6e} {xi:.6e}" for ti, xi in zip(t, x)]
    lines += ["+ )"]
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return t[-1]


def run_ngspice(workdir):
    """The whole VGA over the stretch (benches/tgc.sp); raises TranError on a failed run."""
    from ocova.model import ModelError, run_deck
    try:
        run_deck(workdir, DECK, os.path.join(workdir, "tgc_tran.log"))
    except ModelError as e:
        raise TranError(f"transistor run: {e}") from None


def read_tran(path, t_end):
    """Time and outp - outn from the stretch's raw file; raises TranError if it is missing,
    cut off, or ends before t_end."""
    try:
        p = raw.load(path, "Transient")
        t = p.scale
        vod = p["v(outp)"] - p["v(outn)"]
    except (OSError, KeyError, raw.RawError) as e:
        raise TranError(f"transistor run: {e}") from None
    if t.size < 10 or t[-1] < t_end * (1 - 1e-6) or not np.all(np.isfinite(vod)):
        raise TranError(f"transistor run: {path} ends at {t[-1] if t.size else 0:.4g} s, "
                        f"before {t_end:.4g} s, or holds NaN")
    return t, vod


def compare_stretch(rep, st, t_tran, vod_tran, model):
    """Echo peaks of the transistors against the model (with its level term) over the stretch;
    dB differences, and the level term's own share at each echo (dB, model against its
    small-signal replay)."""
    rec = rep.record
    t = rec.t[st.i0:st.i1] - rec.t[st.i0]
    x, vc = rec.x[st.i0:st.i1], rep.vctrl[st.i0:st.i1]
    y_lin = replay(x, rec.fs, vc, model)
    y_model = level_replay(x, rec.fs, vc, model, y_lin)
    y_tran = np.interp(t, t_tran, vod_tran)
    arr = rec.arrivals[st.echoes] - rec.t[st.i0]
    _, pm = echo_peaks(envelope(y_model, rec.fs), t, arr)
    _, pl = echo_peaks(envelope(y_lin, rec.fs), t, arr)
    _, pt = echo_peaks(envelope(y_tran, rec.fs), t, arr)
    if pm.size != st.echoes.size or pt.size != st.echoes.size:
        raise TranError("an echo of the stretch lies outside the transistor run")
    return t, y_model, y_tran, 20 * np.log10(pt / pm), 20 * np.log10(pm / pl)


# ---------------------------------------------------------------- THE BENCH

def _commit():
    try:
        out = subprocess.run(["git", "-C", ROOT, "describe", "--always", "--dirty"],
                             capture_output=True, text=True, check=True).stdout.strip()
        return out or "unknown"
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def bench(workdir, header, netlist, corner, at=STRETCH_AT, run_blocks=None):
    """The command bench: model at this corner, 100 us replay, transistor stretch. Prints
    the two figures only when everything ran; returns the exit code."""
    if run_blocks is None:
        from ocova.model import run_blocks
    os.makedirs(workdir, exist_ok=True)
    try:
        model = run_blocks(os.path.join(workdir, "model"), header, netlist, corner=corner)
    except Exception as e:  # noqa: BLE001  any failure of the block runs voids the bench
        print(f"tgc: block simulations for the model failed: {e}", file=sys.stderr)
        return 1
    model.save(os.path.join(workdir, "model.json"))

    # 100 US REPLAY
    rep = tgc_replay(model)
    sp = rep.spread_db
    ln = rep.law.span
    print(f"model law at {F0 / 1e6:g} MHz: linear run vctrl {rep.law.vctrl[ln.start]:.2f} to "
          f"{rep.law.vctrl[ln.end]:.2f} V, {ln.slope:.2f} dB/V, span {ln.span_db:.1f} dB")
    print(f"echo fall over {Z_RECORD * 100:.2f} cm: {rep.rise_db:.2f} dB "
          f"({attenuation_db(F0, Z_RECORD):.2f} dB at {F0 / 1e6:g} MHz); ramp vctrl "
          f"{rep.ramp.v_start:.3f} to {rep.ramp.v_end:.3f} V over {T_RECORD * 1e6:g} us")
    print(f"input: {rep.record.amp * 2e3:.1f} mVppd for an echo from depth 0; raw echoes "
          f"spread {spread_db(rep.raw_peaks):.1f} dB, compensated {sp:.2f} dB "
          f"({20 * np.log10(rep.out_peaks.min() * 2e3):.1f} to "
          f"{20 * np.log10(rep.out_peaks.max() * 2e3):.1f} dB re 1 mVppd) with the level "
          f"term, {spread_db(rep.lin_peaks):.2f} dB small-signal")
    gain_lv = 20 * np.log10(rep.out_peaks / rep.lin_peaks)
    print("level term on the record's echoes (model with it against small-signal): "
          + ", ".join(f"echo {k} {d:+.2f} dB" for k, d in zip(rep.idx[::4], gain_lv[::4])))

    KMAX_REPLAY = int(F_A[1] // F0)   # harmonics up to 30 MHz, where A still multiplies

# TRANSISTOR STRETCH
    st = pick_stretch(rep.record, at)
    setup = os.path.join(workdir, "tgc_setup.inc")
    t_end = write_stretch(setup, rep.record, st, rep.ramp, header, netlist)
    try:
        run_ngspice(workdir)
        t_tran, vod = read_tran(os.path.join(workdir, "tgc_tran.raw"), t_end)
        t, ym, yt, diff, lv = compare_stretch(rep, st, t_tran, vod, model)
    except TranError as e:
        print(f"tgc: {e}", file=sys.stderr)
        return 1
    for k, d, e in zip(st.echoes, diff, lv):
        ta = rep.record.arrivals[k]
        print(f"echo {k} at {ta * 1e6:.2f} us, vctrl {float(rep.ramp(ta)):.3f} V: "
              f"transistors - model {d:+.3f} dB (the model's level term {e:+.3f} dB; "
              f"small-signal {d + e:+.3f} dB)")
    agree = float(np.max(np.abs(diff)))

    _write_files(workdir, rep, st, t, ym, yt, diff, corner, netlist)
    print(f"tgc_agree_db = {agree:.4f}")
    print(f"tgc_spread_db = {sp:.4f}")
    return 0


def _write_files(workdir, rep, st, t, ym, yt, diff, corner, netlist):
    rec = rep.record
    np.savetxt(os.path.join(workdir, "tgc_record.txt"),
               np.column_stack([rec.t * 1e6, rec.x * 1e3, rep.vctrl, rep.y * 1e3]),
               fmt="%.6g", header="t_us vin_mv vctrl_v vout_mv", comments="")
    np.savetxt(os.path.join(workdir, "tgc_echoes.txt"),
               np.column_stack([rep.idx, rec.arrivals[rep.idx] * 1e6,
                                rec.depths[rep.idx] * 100,
                                20 * np.log10(rep.raw_peaks * 2e3),
                                20 * np.log10(rep.out_peaks * 2e3)]),
               fmt="%.6g", header="echo t_us depth_cm raw_dbmvppd out_dbmvppd", comments="")
    np.savetxt(os.path.join(workdir, "tgc_stretch.txt"),
               np.column_stack([(t + rec.t[st.i0]) * 1e6, ym * 1e3, yt * 1e3]),
               fmt="%.6g", header="t_us model_mv tran_mv", comments="")
    info = {"corner": corner, "date": datetime.date.today().isoformat(),
            "commit": _commit(), "netlist": netlist,
            "ramp_v": [rep.ramp.v_start, rep.ramp.v_end], "rise_db": rep.rise_db,
            "input_mvppd": rec.amp * 2e3, "spread_db": rep.spread_db,
            "stretch_us": [rec.t[st.i0] * 1e6, rec.t[st.i1 - 1] * 1e6],
            "stretch_echoes": [int(k) for k in st.echoes],
            "agree_db": [float(d) for d in diff],
            "spread_small_signal_db": spread_db(rep.lin_peaks)}
    with open(os.path.join(workdir, "tgc_run.json"), "w") as fh:
        json.dump(info, fh, indent=1)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ocova.tgc")
    ap.add_argument("--at", type=float, default=STRETCH_AT * 1e6,
                    help="transistor stretch from the first echo after this time (us)")
    args = ap.parse_args(argv)
    env = {k: os.environ.get(f"SIGNOFF_{k}") for k in ("DIR", "HEADER", "NETLIST", "CORNER")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        print(f"tgc: run by signoff: SIGNOFF_{', SIGNOFF_'.join(missing)} not set",
              file=sys.stderr)
        return 2
    print(f"tgc: corner {env['CORNER']}, netlist {env['NETLIST']}")
    return bench(env["DIR"], env["HEADER"], env["NETLIST"], env["CORNER"], args.at * 1e-6)


if __name__ == "__main__":
    sys.exit(main())
