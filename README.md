# magvoc

magvoc is a fractional open-circuit-voltage maximum-power-point controller for an indoor
photovoltaic harvesting chip in IHP SG13G2. It runs from the cell node alone, on at most 200 nA,
and holds the cell at 0.7 V_OC. Every period it opens the load path for a few clocks, samples
the settled open-circuit voltage on a capacitor divider to make V_M,ref = 0.6895 V_OC, and then
keeps the cell between 0.69 and 0.71 V_OC with two comparators, a latch and a current-limited
switch into the storage capacitor.

The held reference is what sets this design apart. The kit has no high-threshold thin-oxide
device, so every switch on the held node is a T-switch of thick-oxide sg13_hv devices whose
middle node is driven from the string tap T985 while the switch is off. During tracking
T985 = 0.985 VDD sits within about 1% of V_OC of the held value, so the device next to the
held node sees almost no voltage and the 40 pF hold loses femtoamperes.

```
 PV cell (10 uA) --+-- VCELL --[SW1]--[SW2, 50..200 uA]-- VSTO -- storage, 0.3 to 0.6 V
 1 uF -------------+     |            ^ MC     ^ ON = Q and RUN, only while VCELL > VSTO
                   VDD --+-- wstring: T985 = 0.985 VDD, T970 = 0.970 VDD
                         +-- bias (self-biased, nA) -> comparators, detector, SW2 limit
                         +-- detector: VDD/6 vs VREF (100 mV), hysteresis in the divider -> VD
                         +-- sampler: T985 -> 7 units, 3 units -> VSS, shared -> VH (40 pF)
                         +-- window: CMP_L (VDD vs VH), CMP_H (T970 vs VH) -> SR latch -> Q
                         +-- sequencer (CLK, DIV8, VD, Q) -> MC, P1, P2, RUN, ON
```

## Results

RESULTS_TABLE

## Ports

| Port | Direction | Function |
|---|---|---|
| VCELL | power in | cell node, the power path's input (1 uF outside) |
| VDD | supply | controller supply, tied to VCELL outside the IP |
| VSTO | power out | storage capacitor, 0.3 to 0.6 V |
| VSS | ground | |
| CLK | input | 50 Hz clock, 0 to VDD, edges near 1 ns |
| VREF | input | 100 mV reference, high impedance |
| DIV8 | input | test mode: a period of 16 clocks in place of 128 |

## Files

| Path | Contents |
|---|---|
| spice/ | one block a file, and the top level magvoc.spice |
| rtl/sequencer.sv | the sequencer, synthesised by `make rtl` into kit standard cells |
| benches/ | ngspice testbenches, one per row group, and the bench's PV cell |
| scripts/ | the synthesis script and the netlist writer |
| signoff/ | the locked limits, our configuration and the list of open items |
| doc/design_review.rst | the review findings and what covers each |
| doc/notes/ | one note for each design failure met on the way |
| tests/ | tests of our own scripts, with their inputs in tests/cases/ |

## Running it

The machine needs the IHP SG13G2 kit under $PDK_ROOT, ngspice, Yosys with read_slang, Icarus
Verilog and Python 3 with pytest. It also needs `signoff`, the sign-off command installed on
this machine, which is the project's sign-off: its last line is the verdict, and only SIGNOFF
PASS is signed off.

```
bash .ci/run      # set up a fresh machine, build, test and sign off (CI runs exactly this)
make test         # the project's own tests
make              # the whole circuit at tt, printing its figures
```

The longest run is the whole-circuit transient (benches/system.spice). CI_TIMES
