| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.1884 | ns | tt | 0.1884 | 0.1884 | met |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.0913 | ns | tt | 0.0913 | 0.0913 | met |
| Routing DRC, antenna and unrouted-net violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Bit errors on PRBS7 at 2.4 Gb/s through the 16 dB channel, transistors with extracted slicers | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bit errors on PRBS7 at 2.4 Gb/s through the 16 dB channel at the typical corner alone, transistors with extracted slicers | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bits compared one by one with those sent (two PRBS7 periods) | at least 254 | 254 | bits | tt | 254 | 254 | met on the schematic |
| Inner conditional eye height at the CTLE output (slicer input), transistors, extracted slicers | at least 40 | 222.85 | mV | ss_cold | 222.85 | 243.87 | met on the schematic |
| Inner conditional eye width at the CTLE output (slicer input), transistors, extracted slicers | at least 0.35 | 0.80165 | UI | ss_cold | 0.80165 | 0.85213 | met on the schematic |
| Analog energy per bit, clock buffers included | at most 12 | 4.8968 | pJ/bit | tt | 4.8968 | 4.8968 | met on the schematic |
| Model against transistors on inner eye height, same PRBS7 pattern | at most 20 | 7.2196 | % | ff_cold | 4.2564 | 7.2196 | met on the schematic |
| Bit errors on PRBS7 through the 19 dB channel, transistors | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic (stretch) |
| Model vertical margin at a 1e-12 error rate, 1 mV rms input noise and 3 ps rms random jitter | at least 15 | 81.169 | mV | ff_hot | 81.169 | 118.01 | met on the schematic (stretch) |
| Model voltage budget: half the worst conditional eye (PDA) less sensitivity, trimmed offset, h1 error and drift | at least 0 | 90.753 | mV | ff_hot | 90.753 | 129.91 | met on the schematic |
| Model timing budget: worst conditional eye width (PDA) less aperture, skew and jitter, and the DFE loop setup budget | at least 0 | 0.35803 | UI | ss_cold | 0.35803 | 0.65901 | met on the schematic |
| Applied h1 (measured thresholds of the +h1 and -h1 slicers at the codes the logic found) against the pulse response's h1 | at most 4 | 3.2266 | mV | ff_hot | 0.77445 | 3.2266 | met on the schematic |
| Least hold margin of the DFE loop latches, retimer and demux | at least 0 | 157.74 | ps | ff_cold | 157.74 | 292.96 | met on the schematic |
| Residual slicer offset after trim, input-referred, worst sample of the mismatch run | at most 12 | 11.501 | mV | tt sample 4 | 0.4679 | 11.501 | met on the schematic |
| Slicer offset sigma before trim, input-referred (reported) | no limit | 11.979 | mV | tt, sigma of 30 samples | 11.979 | 11.979 | measured on the schematic (stretch) |
| CTLE boost at 1.2 GHz over DC, top code, schematic | at least 12 | 14.963 | dB | ss_hot | 14.963 | 18.237 | met on the schematic |
| CTLE boost at 1.2 GHz over DC, lowest code, schematic | at most 3 | 0.41452 | dB | ss_hot | 0.1653 | 0.41452 | met on the schematic |
| Time for a 20 mV differential input to resolve to rail, extracted slicer | at most 700 | 368.62 | ps | ss_cold | 319.9 | 368.62 | met on the schematic |
| Failed cases of the self-checking logic bench, which closes its loops around the model | at most 0 | 0 | cases | tt | 0 | 0 | met |
| Cases run by the logic bench | at least 1 | 12 | cases | tt | 12 | 12 | met |
| Output bits that are X or Z after reset, in Icarus | at most 0 | 0 | bits | tt | 0 | 0 | met |
| The bench's slicer with an offset beyond the trim range is flagged | at least 1 | 1 |  | tt | 1 | 1 | met |
| Channel insertion loss at 1.2 GHz, stripline and connector between 100 ohm ports | at least 16, at most 16.5 | 16.203 | dB | tt | 16.203 | 16.203 | met |
| Insertion loss at 1.2 GHz of the 19 dB version of the channel | at least 19, at most 19.5 | 19.201 | dB | tt | 19.201 | 19.201 | met |
| The channel netlist's pulse response in ngspice against the FFT of the model's S21, worst sample as a share of the peak | at most 5 | 0.012 | % | tt | 0.012 | 0.012 | met |
| Applied h1 against the pulse response's h1, as the specification's model_h1_error row, at ss_hot alone | at most 4 | 2.6043 | mV | ss_hot | 2.6043 | 2.6043 | met on the schematic |
| Slack from the slicer pair's d settling to its retimer's capture (setup included), +-3 mV input, both polarities, both slicers, schematic | at least 0 | 67 | ps | ss_cold | 67 | 141.7 | met on the schematic |
| Retimed bits of the +-3 mV slicer path bench that differ from the input, schematic | at most 0 | 0 | bits | ss_hot | 0 | 0 | met on the schematic |
| Worst in-lane threshold of a DFE or error slicer against its DAC's DC value, bus driven by the CTLE through bus_couple, slicers clocked, after a one and after a zero, schematic | at most 10 | 12.272 | % | ss_hot | 1.3684 | 12.272 | missed on the schematic |
| Largest trim difference of any slicer between two trainings on the model, the transmitter sending PRBS7 through TRIM and the line reaching the bus by the lane's measured cal_short_gain, against the idle line; missing unless both end in DONE | at most 1 | 1 | codes | ss_cold | 0 | 1 | met on the schematic |
