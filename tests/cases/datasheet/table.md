| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| limit-cycle frequency at zero input | at least 1.5, at most 3.5 | 1.7417 | MHz | ff_wcs_1v26_0c | 1.7417 | 2.9251 | met on the schematic |
| largest DC resistance of the four DAC switch paths with both pins at 0.5 V | at most 1000 | 912.92 | Ohm | ss_bcs_1v14_85c | 912.92 | 912.92 | met on the schematic |
| offset_sigma_stretch | at most 1.5 | 0.93459 | mV | ff_bcs_1v14_85c, sigma of 2 samples | 0.93459 | 0.93459 | met on the schematic (stretch) |
| failed checks of the decoder's self-checking bench | at most 0 |  |  |  |  |  | not measured |
