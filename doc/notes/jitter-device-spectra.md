# jitter: .noise gave totals only

The `jitter` bench splits the noise at each node by block (line stage, line control, regulator, pump, bias,
buffers) and into flicker and the rest, from the spectrum of every device. The first noise decks wrote only
`inoise_spectrum` and `onoise_spectrum`, with no device of its own.

## Cause

ngspice keeps the spectrum of each noise generator only when the noise sweep is given its fourth number,
pts_per_summary. Without it the analysis runs, the totals are right, and no device vector exists.

## Fix

- The sweep is `dec 6 1e3 1e9 1`. Each device then has its total and one vector for each mechanism (`.id`,
  `.1overf`, the gate and body resistances); the bench sums the mechanisms of the devices under each instance,
  `.1overf` as flicker and the rest as white, and skips the device totals so nothing is counted twice.
- A block with no device in a run fails, and so does a negative or non-finite component, since the kit gives a
  fully-on 5 V NMOS a negative thermal noise. No cell uses that device today.
- With every device written, one run of the pump deck holds about 7 MB of text, so the bench deletes the spectra
  once it has summed them and keeps `phase_noise.csv` and `kicks.csv`.

Tests: `tests/test_jitter.py` with the hand-written spectra in `tests/cases/jitter/`.
