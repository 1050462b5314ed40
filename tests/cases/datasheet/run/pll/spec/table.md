| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached, any band, control 0.4 to 1.3 V | at most 4.9 | 4.6659 | GHz | ff | 4.6659 | 4.6659 | met on the schematic |
| Highest frequency reached, any band, control 0.4 to 1.3 V | at least 5.1 | 5.4044 | GHz | ss | 5.4044 | 5.4044 | met on the schematic |
| Least overlap of bands adjacent in frequency, as a share of one band's span over 0.4 to 1.3 V | at least 10 | 63.182 | % | ss | 63.182 | 63.182 | met on the schematic |
| Largest gate-source, gate-drain or drain-source voltage of a 1.8 V device in the oscillator, bank switches included | at most 1.98 | 2.2486 | V | ff | 2.2486 | 2.2486 | missed on the schematic (stretch) |
| Highest input the chain divides by exactly 32, above the oscillator's highest (top band, control at either rail) | at least 5 | 40 | % | ss | 40 | 40 | met on the schematic |
| Up/down current mismatch over 0.4 to 1.3 V | at most 2 | 0.62307 | % | fs | 0.62307 | 0.62307 | met on the schematic |
| Up/down current mismatch over 0.4 to 1.3 V, every mismatch sample | at most 2 | 1.2045 | % | tt sample 10 | 1.2045 | 1.2045 | met on the schematic |
| Static phase error at the worst control voltage, leakage included | at most 25 | 12.667 | ps | sf | 12.667 | 12.667 | met on the schematic |
| Static phase error, every mismatch sample | at most 25 | 13.978 | ps | tt sample 6 | 13.978 | 13.978 | met on the schematic |
| Static phase error, stretch limit | at most 10 | 12.667 | ps | sf | 12.667 | 12.667 | missed on the schematic (stretch) |
| Reference spur from the control ripple and the measured oscillator gain | at most -40 | -77.3 | dBc | ss | -77.3 | -77.3 | met on the schematic |
| Output duty cycle at the differential crossing | at least 48, at most 52 | 50.001 | % | fs | 50.001 | 50.001 | met on the schematic |
| Output duty cycle at the differential crossing, every mismatch sample | at least 48, at most 52 | 49.725 | % | tt sample 13 | 49.725 | 49.725 | met on the schematic |
| Phase margin, worst band that can hold 5 GHz | at least 55 | 57.342 | deg | ss | 57.342 | 57.342 | met on the schematic |
| Open-loop unity-gain frequency, every band that can hold 5 GHz | at least 1.5, at most 2.5 | 2.3039 | MHz | fs | 2.3039 | 2.3039 | met on the schematic |
| Lock from a preset band and the preset control voltage | at most 4 | 1.346 | us | ss | 1.346 | 1.346 | met on the schematic |
| Cold start: the band search picks a band in which the loop locks (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Integrated jitter, 10 kHz to 40 MHz, from simulated device noise | at most 1.5 | 0.2462 | ps | ss | 0.2462 | 0.2462 | met on the schematic |
| Integrated jitter, stretch limit | at most 0.3 | 0.2462 | ps | ss | 0.2462 | 0.2462 | met on the schematic (stretch) |
| Closed loop reaches and holds lock at the typical corner (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Closed loop reaches and holds lock from preset codes and a phase error: within 20 ps of its settled offset (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Every feedback period is 32 oscillator periods, all blocks on transistors (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| The loop corrects a phase error in the right sense, all blocks on transistors (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Largest difference of the phase-step responses, model against transistors, each from its own settled offset, as a share of the step | at most 20 | 7.16 | % | fs | 7.16 | 7.16 | met on the schematic |
| Power of the whole loop on transistors | at most 36 | 26.96 | mW | tt | 26.96 | 26.96 | met on the schematic |
| Power of the whole loop, stretch limit | at most 20 | 26.96 | mW | tt | 26.96 | 26.96 | missed on the schematic (stretch) |
| Failed checks of the self-checking bench, loops closed around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Where no band can reach 5 GHz, the search ends with its failure flag (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the logic's layout | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast corners, 5 % derate | at least 0 | 1.0892 | ns | tt | 1.0892 | 1.0892 | met |
| Worst hold slack of the routed logic, slow and fast corners, 5 % derate | at least 0 | 0.0953 | ns | tt | 0.0953 | 0.0953 | met |
| Failed steps of the C bring-up code, run through Verilator against the model | at most 0 |  |  |  |  |  | not measured |
| Settled offset of the settling run that pll_ctrl presets, closes and releases, as an absolute value | at most 100 | 7.91 | ps | fs | 7.91 | 7.91 | met on the schematic |
| Drift of vctrl from vpre while the search holds the PFD and presets the filter, fb 3 % off (design review, finding DR-1) | at most 5 | 0.00048037 | mV | ss | 0.00048037 | 0.00048037 | met on the schematic |
| The model locks when closed in the right band after running with hold high in a band 250 MHz off (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
