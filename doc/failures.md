# Design failures

Each failure met while designing OCOVA: what failed, the cause, the fix.

## Drawn core

From the drawn core's runs of 2026-12-23 (`signoff run signoff/core.toml --only drc,lvs`
and `signoff extract signoff/core.toml`, KLayout deck on one thread).

### LVS refused both schematics
- **Failed:** lvs, "the schematic holds ideal elements": CWSA, CWSB, CWXA, CWXB in inpair,
  CWYA, CWYB in tiamirror.
- **Cause:** the wiring-load estimates that stood in for the layout until it was drawn.
- **Fix:** removed; the extracted capacitance takes their place.

### MN's gate pads under the Metal1 area
- **Failed:** M1.d (minimum Metal1 area 0.09 um2), 8 places on MN's gate contacts.
- **Cause:** a pad of 0.29 x 0.31 um (0.0899 um2) that no wire joins, only Via1.
- **Fix:** pads 0.29 x 0.34 um.

### Latch-up: M1's fingers too long for one n-tap
- **Failed:** LU.a (P+Activ in NWell at most 20 um from an n-tap), at the channel end of
  all four quarters of M1.
- **Cause:** fingers of 20 um with the n-tap only at the source end: the far end of the
  Activ lay 20.6 um from it.
- **Fix:** n-tap strips along both sides of each quarter, tied to its source bar. The well
  grew 0.72 um each side, so the column gap went from 3.2 to 4.6 um to keep the two wells
  1.8 um apart (NW.b1).

### Metal1 notch at the source bar
- **Failed:** M1.b, 0.05 um between the end of a quarter's source bar and the Metal1 of its
  new side n-tap.
- **Cause:** the bar stopped at the Activ edge; the side tap's Metal1 began 0.05 um beyond.
- **Fix:** the bar runs over the side tap.

### The channel loaded a and b unequally
- **Failed:** not a check, a symmetry: the first extraction gave inp-xa 9.37 fF against
  inn-xb 7.67 fF, and sa-xa 18.7 fF against sb-xb 16.6 fF.
- **Cause:** the quarters' tracks between the rows were each as long as their vias needed;
  the b tracks (inn, xb) came out shorter and sb had none.
- **Fix:** each pair of tracks (sa/sb, xa/xb, inp/inn) runs the same length: 9.35 against
  9.39 fF and 18.73 against 18.77 fF.
