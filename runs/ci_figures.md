# Figures of the CI run recorded in runs/ci_time.txt (commit 1cac36d, fresh clone, empty HOME)
# Copied unchanged from build/signoff/nectile/spec/table.md of that run, which signoff wrote.
# signoff's status text says 'on the schematic' for every bench; the macro benches simulate the
# extracted tile in place of rows 60 to 63, columns 28 to 31.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Errors writing and reading back the checkerboard and its inverse, typical corner | at most 0 | 0 | errors | tt pattern=0 | 0 | 0 | met on the schematic |
| Bits compared in each typical checkerboard run | at least 95 | 95 | bits | tt pattern=0 | 95 | 95 | met on the schematic |
| Errors writing and reading back the checkerboard and its inverse at every corner | at most 0 | 0 | errors | tt pattern=0 | 0 | 0 | met on the schematic |
| Bits compared in each checkerboard run at every corner | at least 95 | 95 | bits | tt pattern=0 | 95 | 95 | met on the schematic |
| Read access, clock rise to settled latch output, far cell | at most 2.5 | 1.6842 | ns | ss temp=0 | 1.6642 | 1.6842 | met on the schematic |
| Read access stretch goal | at most 2 | 1.6842 | ns | ss temp=0 | 1.6642 | 1.6842 | met on the schematic (stretch) |
| Write, wordline rise to far cell's rising node at 90% of supply | at most 1.5 | 0.52784 | ns | ss | 0.52784 | 0.52784 | met on the schematic |
| Read bitline above sense trip at latch close, non-discharging read, worst pattern | at least 300 | 416.54 | mV | ff | 416.54 | 416.54 | met on the schematic |
| Hold static noise margin, mean minus 3 sigma over mismatch, 1.62 V | at least 200 | 469.57 | mV | sf vdd=1.62, 3sigma of 30 samples | 469.57 | 644.44 | met on the schematic |
| Standby leakage saving against the all-lvt macro (model on transistor tables) | at least 50 | 82.72 | % | ff | 82.72 | 82.72 | met on the schematic |
| Standby leakage saving stretch goal (model on transistor tables) | at least 65 | 82.72 | % | ff | 82.72 | 82.72 | met on the schematic (stretch) |
| Average supply current, alternating full-word reads and writes at 200 MHz | at most 2 | 3.0854 | mA | tt | 3.0854 | 3.0854 | missed on the schematic |
| Model leakage of the simulated row and column against transistors | at most 15 | 2.5 | % | ff | 2.5 | 2.5 | met on the schematic |
| Self-checking controller testbench against its reference model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Comparisons made by the controller testbench | at least 100 | 960 | checks | tt | 960 | 960 | met |
| Controller outputs left unknown after reset, in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Controller setup slack, slow library corner, 5% derate | at least 0 | 0 | ns | tt | 0 | 0 | met |
| Controller hold slack, slow library corner, 5% derate | at least 0 | 0.1301 | ns | tt | 0.1301 | 0.1301 | met |
| Controller setup slack, fast library corner, 5% derate | at least 0 | 0 | ns | tt | 0 | 0 | met |
| Controller hold slack, fast library corner, 5% derate | at least 0 | 0.0053 | ns | tt | 0.0053 | 0.0053 | met |
| Routing violations of the controller after detailed routing | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Antenna violations of the routed controller | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Wordline misses, wrong bits and stray dout edges of the falling-edge sequence | at most 0 | 0 | errors | ff | 0 | 0 | met on the schematic |
| le low to precharge turn-on after a read | at least 0 | 409.8 | ps | ff | 409.8 | 409.8 | met on the schematic |
| le low to the park device turning on after a read | at least 0 | 441.4 | ps | ff | 441.4 | 441.4 | met on the schematic |
| Far end of rwl at 10% of supply to precharge turn-on | at least 100 | 115.7 | ps | ff | 115.7 | 115.7 | met on the schematic |
| Far end of wwl at 10% of supply to the write drivers' release | at least 200 | 380.1 | ps | ff | 380.1 | 380.1 | met on the schematic |
| Far end of a wordline at 10% of supply to the first predecoded line change | at least 200 | 252.6 | ps | ff | 252.6 | 252.6 | met on the schematic |
| Read access, clock rise to settled latch output, far cell, with room for the drawn periphery | at most 1.8 | 1.6842 | ns | ss temp=0 | 1.6642 | 1.6842 | met on the schematic |
| Far end of a parked rbl31 at 95% of supply, against the clock edge of the read after idle | at most 0 | -0.36026 | ns | ss temp=0 | -0.50282 | -0.36026 | met on the schematic |
| Far end of rbl31 at the edge of a read that follows a discharging read | at least 95 | 95.973 | % | ss temp=0 | 95.973 | 98.006 | met on the schematic |
| rbl31 above supply before the far wordline rises | at most 20 | 7.842 | mV | ss temp=85 | 6.072 | 7.842 | met on the schematic |
| rbl31 above supply before the far wordline rises | at most 20 | 10.251 | mV | ff | 10.251 | 10.251 | met on the schematic |
| pre_n at half supply to the far rwl at half supply, least of three reads | at least 0 | 542.27 | ps | ss temp=85 | 542.27 | 557.54 | met on the schematic |
| pre_n at half supply to the far rwl at half supply, least of three reads | at least 0 | 271.93 | ps | ff | 271.93 | 271.93 | met on the schematic |
| Read of the far cell after idle through one enable branch, mean plus 3 sigma | at most 2 | 1.7187 | ns | ss temp=0, 3sigma of 30 samples | 1.5765 | 1.7187 | met on the schematic |
| pre_n at half supply to the far rwl at half supply in the read after idle | at least 0 | 306.13 | ps | ff | 306.13 | 532.03 | met on the schematic |
| Sense trip point, mean plus 3 sigma over mismatch | at most 1689 | 1619.4 | mV | ff, 3sigma of 30 samples | 1522.4 | 1619.4 | met on the schematic |
| Far cell read, far rwl at half supply to rbl at 75% of supply, mean plus 3 sigma | at most 0.55 | 0.50623 | ns | ss temp=85, 3sigma of 30 samples | 0.42789 | 0.50623 | met on the schematic |
| Cell write, far wwl at half supply to rising node at 90%, mean plus 3 sigma | at most 1.5 | 0.51535 | ns | ss, 3sigma of 30 samples | 0.40004 | 0.51535 | met on the schematic |
| Output hold, clock rise to the first dout change by 10% of supply | at least 0.5 | 0.70288 | ns | ff | 0.70288 | 0.70288 | met on the schematic |
| Predecoded lines and write-driver latch nodes moved by pin activity in idle cycles | at most 0 | 0 | lines | ff | 0 | 0 | met on the schematic |
| Read after idle, en at 2.0 ns setup: last predecoded line settled to the enable at the domino feet | at least 0 | 0.43994 | ns | ss | 0.43994 | 0.43994 | met on the schematic |
| Worst slack of the controller outputs against their tco_max and tco_min, slow library corner, 5% derate | at least 0 | 0.027 | ns | tt | 0.027 | 0.027 | met |
| Worst slack of the controller outputs against their tco_max and tco_min, fast library corner, 5% derate | at least 0 | 0.0057 | ns | tt | 0.0057 | 0.0057 | met |
