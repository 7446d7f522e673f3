# pair: the bench's tap load did not follow the phase buffer

`pair` loads each tap of the drawn pair with a copy of the phase buffer's input stages (benches/pair.py, tap_load),
because the pair's configuration judges the drawn pair alone. When the clock buffer's input NMOS was widened from
0.42 to 1.68 um for the spacing (dline-phase-spacing-mismatch), the copy kept 0.42 um, so the bench loaded each tap
lighter than dll_core does.

## Fix

The copy now carries 1.68 um on the clock input and 0.42 um on the observer input, and
`tests/test_pair.py::test_the_tap_load_copies_the_phase_buffer_input_stages` reads cells/phase_buf.spice and fails
when a size of the copy differs from the cell's (it fails with the old 0.42 um). The run with the corrected copy and
the wider fixed share gives 886.7, 855.8 and 935.2 MHz at tt, ss and ff (`signoff run signoff/dline_pair.toml`,
a scratch run, not kept).

Loading the taps with phase_buf itself was tried in `signoff run signoff/dline_pair.toml`, with phase_buf added as a
cell with no layout. It gave the same three figures to 0.1 MHz. But signoff then failed the row ("phase_buf has no
layout yet; met on the schematic"), because a row that simulates an undrawn cell is not judged as extracted. So
the copy stays.
