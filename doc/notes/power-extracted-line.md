# dll_core: power at tt with the drawn line

With the drawn pair in place the loop bench reads 6.456 mW at tt on the fast line at 800 MHz (scratch run
loop_tt, not kept), against at most 6 mW in the specification and 5.01 mW before the layout. The row is
still missed.

## Where the power goes

We ran dll_core in a scratch deck of the loop's fast run with a 0 V source in the supply of every block and in
vreg at the line, and in the ground legs of the fast control branches. The loop is closed at code 7, starts at
vctrl = 1.13 V, runs 40 reference cycles and is averaged over the last 16 (tt, extracted pair, scratch
run base, not kept). It reads 3620 uA from vdd, or 6.52 mW, close to the bench.

| block | current from vdd | power |
|---|---|---|
| ldo (the line's current and its own) | 1808 uA | 3.25 mW |
| phase_buf | 726 uA | 1.31 mW |
| cpump | 379 uA | 0.68 mW |
| inbuf | 282 uA | 0.51 mW |
| pfd | 185 uA | 0.33 mW |
| lock_sampler, aflc, vcmp, bias, div8, edge_div | 238 uA | 0.43 mW |

The line draws 1551 uA from vreg, and the regulator passes it from vdd, so the line accounts for 2.8 mW. Of that,
186 uA is the DC current of the fast control (102 uA in the P branch, 37 uA in the N sum and 47 uA in the N
replica), and the rest charges the rail nodes (dline-extracted-speed). The line current roughly doubled with the
drawn stage, which is nearly all of the 0.84 mA gained since the layout.

The other blocks are close to their switching floor:

- The clock buffers draw 340 uA in their output stages, which is the 20 fF phase load and the wire at 800 MHz with
  about 3 fF of their own, and 100 uA in their input stages. The 1.68 um input NMOS costs 15 uA here and 21 uA in
  the line (scratch run headbuf).
- The observers draw 71 uA in their input stages and 215 uA in their output stages.
- The pump carries 142 uA of DC (80 uA of UP current at code 7, 30 uA in the reference and cascode branches, 30 uA
  in the dump follower). Its second-stage drivers take 237 uA, since all 32 switch gates toggle every cycle in lock
  at code 7. The drivers are already scaled to each group.
- The PFD draws 0.33 mW, as on its own bench (pfd-power).

## Attempts

All runs use the scratch deck above at tt and were not kept.

| run | change | total from vdd | saving | what it costs |
|---|---|---|---|---|
| a1_obs | observers 1 to 7 with a half-size output stage | 3591 uA | 0.05 mW | obs1 and obs3 edges 15 to 19 ps later |
| a3_ctlhalf | fast control at about half current (replicas, control devices and N mirror halved, XMMINN at the 0.42 um minimum) | 3524 uA | 0.17 mW | control lag about doubled, lock vctrl 1.14 to 1.05 V |
| a4_obsmid | observers as one inverter from the clock buffer's mid node, no observer input stage | 3539 uA | 0.15 mW | one inverter gate more on every clock mid node |
| final_buf | as a1, observer 4 kept at full size | 3595 uA | 0.04 mW | |

Observer 4 stays at full size because it clocks the PFD's arming flop and two AFLC flops. a3 was not taken,
because halving the replica current roughly doubles the settling after a vctrl step (line-current), and the line
already misses its lag budget. a4 slows the timed fall of every clock mid node, which is what the phase spacing
under mismatch depends on, so it needs the spacing bench with its 20 samples before it can be taken.

## Result

None of the attempts is in phase_buf. final_buf saves 0.045 mW (6.456 to 6.411 mW on the loop bench at tt, scratch
run loop_tt_final), but it moves the obs1 and obs3 edges that the AFLC and lock_sampler sample by 15 to
19 ps, and the region and lock benches have not been run with it, so we kept the full observers. a3 and a4 together
(a4 includes a1) would save about 0.32 mW, which still leaves the bench near 6.1 mW. The power that would close the
row lies in the line's stage and its regulator (3.25 mW) and in the input buffer (0.51 mW), so the row stays open at
6.456 mW (scratch run loop_tt).
