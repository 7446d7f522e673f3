# lock_sampler window width

The first window used a four-inverter delay with two L = 0.3 stages in the clock path of each window sampler, and fed the data straight in. On `lock_sampler_window` at tt the delay came out near 240 ps, so in_win stayed high over the whole ±150 ps search. Two plain inverters still gave a window of 70 to 90 ps, because a TSPC sampler takes a rising data edge that arrives well after its clock edge (stage one discharges through a single unclocked nfet while the second stage is still evaluating).

We then tried to shorten the window by inverting the data. A falling data edge has to charge the first stage through two pfets in series, which takes more than the 45 ps left before the clock, and in_win read low even at zero offset.

The fix keeps the data uninverted and passes it through a light two-inverter buffer, while the clock side has a two-inverter buffer loaded by the sampler clock. W is then the difference of the two buffer delays plus the late-sampling margin of the sampler, which is about 35 to 45 ps at tt. Both obs0 and obs8 carry the same buffers, so the window stays centred and the tap loads stay equal.

## Spread over the corners

With W set by the difference of two inverter pairs, `lock_sampler_window` gave 39 ps at tt, 49 ps at ss_125C_1v71
and 31 ps at ff_n40C_1v89, the full spread of an inverter delay. The clock side is now a single inverter feeding
the sampler clock inverter through an 11 kOhm xhigh_po resistor, and the data side is an inverter with one extra
gate load. The RC delay moves by +10 % and -13 % from tt to ss and ff, about half the change of an inverter
pair, and the extra data load, which slows with the transistors, takes out most of the rest. With a bare RC
(no extra data load) W was 50, 53 and 44 ps, and with twice the data load the window closed at ss.

| corner | W, inverter pairs | W, now |
|---|---|---|
| tt | 39 ps | 41.5 ps |
| ss_125C_1v71 | 49 ps | 40.3 ps |
| ff_n40C_1v89 | 31 ps | 36.5 ps |

Note that the kit's xhigh_po resistor follows the process corner here (12.4 kOhm at ss and 9.2 kOhm at ff for
10.9 kOhm at tt), so it cannot set W alone. The samplers draw 141 uW at tt against 121 uW before, because the
clock inverter sees the slow RC edge.
