# lock_sampler window width

The first window used a four-inverter delay with two L = 0.3 stages in the clock path of each window sampler, and fed the data straight in. On `lock_sampler_window` at tt the delay came out near 240 ps, so in_win stayed high over the whole ±150 ps search. Two plain inverters still gave a window of 70 to 90 ps, because a TSPC sampler takes a rising data edge that arrives well after its clock edge (stage one discharges through a single unclocked nfet while the second stage is still evaluating).

We then tried to shorten the window by inverting the data. A falling data edge has to charge the first stage through two pfets in series, which takes more than the 45 ps left before the clock, and in_win read low even at zero offset.

The fix keeps the data uninverted and passes it through a light two-inverter buffer, while the clock side has a two-inverter buffer loaded by the sampler clock. W is then the difference of the two buffer delays plus the late-sampling margin of the sampler, which is about 35 to 45 ps at tt. Both obs0 and obs8 carry the same buffers, so the window stays centred and the tap loads stay equal.
