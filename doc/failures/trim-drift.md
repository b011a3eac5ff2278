# Held trim drifting with temperature

The held trim code left −2.79 mV at fast_hot, VCM = VDDA, on a part fused at code −8, and a part needing code ±10
or more would have failed ±3 mV. The cause was the DAC's PTAT feed: the input-referred LSB is the DAC current over
the pair's bulk gm, which is flat under the PTAT tail, so the correction grew 20 % from tt to fast_hot while the
mismatch offset did not.

The fix feeds the DAC mostly from VGS/R of a long NMOS biased near its zero-temperature point, with a sixth left
PTAT (cells/bias.spice, DAC REFERENCE FEED). With ±10 mV injected at the input, the worst held residual went from
2.03 mV to 1.07 mV over the three corners and both VCM ends, and to 1.00 mV once the feed was retuned at tt
(doc/trim-temperature.md). The flat feed widened the spread of the DAC range (doc/failures/dac-range-spread.md).
