# Long sweeps

The runs CI leaves out (design review R10, R17, R18, R20), made by `make sweeps` or one
target each; every table heads itself with its date, commit, command, corners and netlist,
and lists a point that gave no figure as failed, with the reason.

| target | table | what | time (2026-12-23 run) |
|---|---|---|---|
| `make sweep-thd` | thd.md | THD at 400 mVppd out against vctrl, 0 to 3.3 V in 0.3 V steps, five corners | 53.5 min |
| `make sweep-law-fine` | law_fine.md | gain law at 1 MHz in 1 mV steps at tt (gain_fine bench), against the model | 37.7 min |
| `make sweep-law-freq` | law_freq.md | gain law at 2 and 5 MHz, five corners at their own supply | 3.6 min |
| `make sweep-supply` | supply.md | bw, noise, THD, loops, start-up at vdd 3.0 and 3.6 V, five corners; power at tt | 7.6 min |
| `make sweep-mm` | mm.md | output offset, PSRR, gain law over the 30 mismatch samples at tt | 15.1 min |

The gain_fine bench is in signoff/ocova.toml with no row: `signoff run` leaves such a bench
out ("not run, as no row uses them"), so it costs CI nothing, and `signoff sim` runs it.
