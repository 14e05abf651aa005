# PENFLASH

PENFLASH is a 4-bit, 200 MS/s flash quantizer channel for SKY130, delivered as a transistor-level hard macro. It is the back end of one lane of a time-interleaved digitizer: an upstream sampler hands it a held differential sample, and it returns a binary code every clock from 1.71 to 1.89 V and from -40 to 85 C. The channel has no trim. Its offsets are held down by a resistive averaging network across an array of 21 preamplifiers, in the manner of the channel described in "A 40-GHz-Bandwidth, 4-Bit, Time-Interleaved A/D Converter Using Photoconductive Sampling" (Nathawad et al., IEEE Journal of Solid-State Circuits, 2003, Section IV).

```
VINP/VINN ──► BUFFER ──► BUFP/BUFN ──► PREAMP j=-10..+10 ──► AVERAGING RING ──► LATCH j=-7..+7 ──► T[14:0] ──► LOGIC ──► CODE[3:0], VALID
 (held)      gain 2       ▲ CM loop to R(0)        ▲                                   ▲                            ▲
VREFP ──► PD switch ──► LADDER R(-10)..R(+10) ─────┘           CLK ──► NAND(CLK, not PD) ──► clock driver ──┴────────────┘
VREFN ──► balance R ──┘      BIAS (constant-gm, start-up, PD collapse) ──► every tail
```

## Results

Figures come from the schematic (transistors with estimated wire loads and junction areas), run by `signoff sim` on single benches while designing. The CI run of `signoff run signoff/penflash.toml` repeats every row at every corner; its table is left in `build/signoff/penflash/spec/table.md`.

RESULTS_TABLE

Rows not met or not yet built are listed in `signoff/pending`, which CI prints.

## Quick start

On a fresh machine with the PDK under `$PDK_ROOT`, ngspice, Icarus Verilog, Yosys and the `signoff` command installed:

```
make main        # 64-sample record at tt, printing every code against the ideal
bash .ci/run     # builds everything, runs sign-off on every configuration, then the tests
```

`make test` runs the project's pytest tests alone; `.ci/run` calls it after sign-off.

## Sign-off

The project's sign-off is the `signoff` command, which must be installed on the machine (`signoff help`). Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason. The locked limits are in `signoff/penflash.limits.toml`, an unchanged copy of the specification's rows. Benches, cells and the project's own rows are in `signoff/penflash.toml`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog, 1.71 to 1.89 V |
| VDDD, VSSD | supply | latches, clock driver and logic, 1.71 to 1.89 V |
| VINP, VINN | input | held sample, 0.4 Vpp differential full scale, common mode 1.10 to 1.20 V |
| VREFP, VREFN | input | ladder ends, 1.45 V and 0.95 V |
| CLK | input | 200 MHz, 50% duty, strobes the latches on its rising edge |
| PD | input | power-down, active high, asynchronous |
| CODE[3:0] | output | binary code, registered on the rising edge of CLK |
| VALID | output | asserted by the wake-up counter, cleared by PD |

PD must be held high until both supplies are within range. The logic has no other reset, so VALID has no meaning before the first release of PD.

The ideal code is clip(floor((VINP - VINN) / 25 mV) + 8, 0, 15). CODE for the sample strobed at rising edge k appears after edge k+2. The latch word is captured on the falling edge of the internal clock, when every decision has settled, and re-registered on the next rising edge, so the encoder has a full period. After PD is released, the release passes two flops on the internal clock and the counter then counts 28 rising edges before VALID rises.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one block a file: buffer, ladder, preamplifier, array, latch, bias, clock driver, and the channel top |
| `bench/` | ngspice decks, the seeded stimulus generator and the scoring of the channel runs |
| `rtl/` | the logic in SystemVerilog and its wrapper for ngspice's d_cosim |
| `flow/` | synthesis to sky130_fd_sc_hd and conversion of the netlist to kit cells for the power-down bench |
| `sizing/` | gm/ID sweeps of nfet_01v8 and pfet_01v8 and their look-up |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests of every measurement the project writes |
| `doc/` | design review table and design notes |
| `model/`, `layout/` | the behavioural model and the drawn array, not built yet |

## Verification

VERIFICATION_TABLE

## Tools

ngspice 45 (with d_cosim and Icarus Verilog), Yosys, Python 3 with numpy, scipy and pytest, and `signoff`. `.ci/run` installs the Python packages and the Debian packages it uses. gdstk is installed for the array layout to come.
