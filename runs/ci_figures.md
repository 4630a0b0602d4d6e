# Figures of the CI run recorded in runs/ci_time.txt (commit 872f1bc, fresh clone, empty HOME)
# Copied unchanged from build/signoff/nectile/spec/table.md of that run, which signoff wrote.
# signoff's status text says 'on the schematic' for every bench; the macro benches simulate the
# extracted tile in place of rows 60 to 63, columns 28 to 31.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Errors writing and reading back the checkerboard and its inverse, typical corner | at most 0 | 0 | errors | tt pattern=0 | 0 | 0 | met on the schematic |
| Bits compared in each typical checkerboard run | at least 95 | 95 | bits | tt pattern=0 | 95 | 95 | met on the schematic |
| Errors writing and reading back the checkerboard and its inverse at every corner | at most 0 | 0 | errors | tt pattern=0 | 0 | 0 | met on the schematic |
| Bits compared in each checkerboard run at every corner | at least 95 | 95 | bits | tt pattern=0 | 95 | 95 | met on the schematic |
| Read access, clock rise to settled latch output, far cell | at most 2.5 | 2.4539 | ns | ss temp=0 | 2.4061 | 2.4539 | met on the schematic |
| Read access stretch goal | at most 2 | 2.4539 | ns | ss temp=0 | 2.4061 | 2.4539 | missed on the schematic (stretch) |
| Write, wordline rise to far cell's rising node at 90% of supply | at most 1.5 | 0.54207 | ns | ss | 0.54207 | 0.54207 | met on the schematic |
| Read bitline above sense trip at latch close, non-discharging read, worst pattern | at least 300 | 530.92 | mV | ff | 530.92 | 530.92 | met on the schematic |
| Hold static noise margin, mean minus 3 sigma over mismatch, 1.62 V | at least 200 | 469.57 | mV | sf vdd=1.62, 3sigma of 30 samples | 469.57 | 644.44 | met on the schematic |
| Standby leakage saving against the all-lvt macro (model on transistor tables) | at least 50 | 81.51 | % | ff | 81.51 | 81.51 | met on the schematic |
| Standby leakage saving stretch goal (model on transistor tables) | at least 65 | 81.51 | % | ff | 81.51 | 81.51 | met on the schematic (stretch) |
| Average supply current, alternating full-word reads and writes at 200 MHz | at most 2 | 1.7386 | mA | tt | 1.7386 | 1.7386 | met on the schematic |
| Model leakage of the simulated row and column against transistors | at most 15 | 2.08 | % | ff | 2.08 | 2.08 | met on the schematic |
| Self-checking controller testbench against its reference model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Comparisons made by the controller testbench | at least 100 | 960 | checks | tt | 960 | 960 | met |
| Controller outputs left unknown after reset, in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Controller setup slack, slow library corner, 5% derate | at least 0 | 0 | ns | tt | 0 | 0 | met |
| Controller hold slack, slow library corner, 5% derate | at least 0 | 0.1635 | ns | tt | 0.1635 | 0.1635 | met |
| Controller setup slack, fast library corner, 5% derate | at least 0 | 0 | ns | tt | 0 | 0 | met |
| Controller hold slack, fast library corner, 5% derate | at least 0 | 0.0395 | ns | tt | 0.0395 | 0.0395 | met |
| Routing violations of the controller after detailed routing | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Antenna violations of the routed controller | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Wordline misses, wrong bits and stray dout edges of the falling-edge sequence | at most 0 | 0 | errors | ff | 0 | 0 | met on the schematic |
| le low to precharge turn-on after a read | at least 0 | 442.4 | ps | ff | 442.4 | 442.4 | met on the schematic |
| le low to the park device turning on after a read | at least 0 | 212 | ps | ff | 212 | 212 | met on the schematic |
| Far end of rwl at 10% of supply to precharge turn-on | at least 100 | 132.9 | ps | ff | 132.9 | 132.9 | met on the schematic |
| Far end of wwl at 10% of supply to the write drivers' release | at least 200 | 303.1 | ps | ff | 303.1 | 303.1 | met on the schematic |
| Far end of a wordline at 10% of supply to the first predecoded line change | at least 200 | 234.6 | ps | ff | 234.6 | 234.6 | met on the schematic |
| Sense trip point, mean plus 3 sigma over mismatch | at most 1714 | 1611.9 | mV | ff, 3sigma of 30 samples | 1467.5 | 1611.9 | met on the schematic |
| Far cell read, far rwl at half supply to rbl at 75% of supply, mean plus 3 sigma | at most 0.55 | 0.60641 | ns | ss temp=85, 3sigma of 30 samples | 0.5153 | 0.60641 | missed on the schematic |
| Cell write, far wwl at half supply to rising node at 90%, mean plus 3 sigma | at most 1.5 | 0.53941 | ns | ss, 3sigma of 30 samples | 0.37505 | 0.53941 | met on the schematic |
| Output hold, clock rise to the first dout change by 10% of supply | at least 0.5 | 0.70236 | ns | ff | 0.70236 | 0.70236 | met on the schematic |
| Predecoded lines and write-driver latch nodes moved by pin activity in idle cycles | at most 0 | 0 | lines | ff | 0 | 0 | met on the schematic |
| Read after idle, en at 2.0 ns setup: last predecoded line settled to the enable at the domino feet | at least 0 | 0.46199 | ns | ss | 0.46199 | 0.46199 | met on the schematic |
| Controller setup slack, slow library corner, 5% derate, every input settled at the rising edge | at least 0 | 0.0161 | ns | tt | 0.0161 | 0.0161 | met |
