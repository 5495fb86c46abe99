Akita-forward
=============

Akita-forward is an all-digital PLL that generates the forwarded clock of a die-to-die link. It multiplies a 250 MHz reference by N = 16 to 24 to give 4.0 to 6.0 GHz, in ASAP7 low-threshold FinFETs at 0.7 V ±5% from -40 to 125 °C. A three-stage ring DCO with switched-capacitor bands is divided by an E-TSPC prescaler and swallow counters, compared with the reference by a signed 16-stage delay-line TDC, and steered by a PI filter at the reference rate. The divide-by-2/3 cell of the prescaler blocks its first flip-flop at the input while it divides by two, following "Design and Optimization of the Extended True Single-Phase Clock-Based Prescaler", Section IV.

```
 ref_in ─► refbuf ─ ref_clk ─┬──────────────► tdc.stop        logic (SystemVerilog, ref_clk domain)
                             └─► retime.clk (falling edge)     ┌──────────────────────────────────┐
 tdc.therm[15:0], tdc.early ─► retime ─ word[16:0] ──────────► │ decode ─► PI filter ─► fine[6:0] │
                                                                │ band search, trim, lock detect   │
            ┌───────────────── band[4:0], fine[6:0], dco_en ◄── │ sequencer ─► band[4:0], p, s     │
            ▼                                                   └──────────────────────────────────┘
          dco ─ clk ─► outdrv ─► clk_out (clock lane, 200 fF)           ▲ div_clk (edge counter)
            └── div ─► presc45 (2/3 cell + TSPC ÷2) ─► swallow (P, S) ─ div_clk ─► tdc.start
```

The logic is one synthesisable SystemVerilog top, akita_logic. From reset it starts the DCO, searches the band by counting divider edges against the reference, presets the integrator from the last two counts, pulls in on an extended phase detector, trims the loop gain from fine-code ramps (Kp = 0.165/g, Ki = 0.0025/g), measures the band step H in fine codes, and locks. In lock it detects loss of lock (4 saturated cycles in a row or a cycle slip) with a sticky bit and a restart, and hops the band by the band step of that very transition when fine comes within 16 codes of an end, so lock holds over the whole supply and temperature range. Override inputs for the ratio, band, integrator and gains serve the transistor benches. Every analog block also has a real-number SystemVerilog model, fitted to its own transistor runs at each corner by the model bench, and the logic bench closes the loop around these models.

The noise budget, the duty bench and the agreement bench are built; the register block, the bring-up code and the logic's OpenROAD flow are not built yet, and stand in the pending list. A second configuration, signoff/akita_slow_cold.toml, holds the DCO's band overlap and band step at slow process and -40 °C, a crossing of the specification's ranges at which the fine bank was resized (doc/crossings.md). benches/margins.py turns the values of a whole sign-off run into a table of every row's margin at ss_wire2 beside ss.

Results
-------

Every figure in the table comes from the whole `signoff run signoff/akita.toml` that .ci/run made on a clean clone of commit 991340e (verdict SIGNOFF OPEN, 19 of 29 rows met, every other row in signoff/pending). The transistor figures are from the schematic: the leaf cells' xschem netlists with junction areas and the estimated wire loads, simulated in ngspice 45 with the kit's BSIM-CMG models at the four corners of the locked limits (tt 0.70 V 25 °C; ss 0.665 V 125 °C, passives +15%; ff 0.735 V -40 °C, passives -15%; ss_wire2, ss with every wire load doubled). The model figures come from the block models fitted in the same bench run at that corner.

| Row | Limit | tt | ss | ff | ss_wire2 | Source, bench |
|---|---|---|---|---|---|---|
| Highest frequency, band 0 fine 0 (GHz) | ≥ 6.0 | 9.70 | 6.65 | 14.17 | 6.60 | schematic, dco |
| Lowest frequency, band 31 fine 127 (GHz) | ≤ 4.0 | 2.16 | 1.34 | 3.53 | 1.34 | schematic, dco |
| Least overlap of adjacent bands (%) | ≥ 20 | 44.3 | 26.9 | 60.8 | 26.7 | schematic, dco |
| Fine bank's worst DNL at the band nearest 5.0 GHz (LSB) | | 0.29 | 0.29 | 0.20 | 0.27 | schematic, dco |
| Prescaler ÷4 and ÷5, highest input (GHz) | ≥ 7.8 | 11 | 11 | 11 | 11 | schematic, divider (end of its grid) |
| Prescaler ÷4 and ÷5, lowest input (GHz) | ≤ 3.5 | 1.5 | 1.5 | 1.5 | 1.5 | schematic, divider (end of its grid) |
| Ratios 16 to 24 miscounted | 0 | 0 | 0 | 0 | 0 | schematic, divider |
| Prescaler ÷4 over ÷5 power at 6 GHz (stretch, not met) | ≤ 0.60 | 0.739 | 0.746 | 0.735 | 0.758 | schematic, divider |
| Lock at 5.0 GHz on transistors | locked | yes | yes | yes | yes | schematic, loop |
| Reference spur (dBc) | ≤ -35 | -55.7 | -109.0 | -71.1 | -90.4 | schematic, loop |
| Loop power at 5.0 GHz (mW) | ≤ 32 | 2.29 | | | | schematic, loop |
| Lock from reset, band search and trim included (µs) | ≤ 5.0 | 3.73 | 3.90 | 4.12 | 3.98 | model, model |
| Bandwidth after trim (MHz) | 8 to 12 | 10.87 | 11.53 | 10.41 | 11.29 | model, model |
| Peaking after trim (dB) | ≤ 1.5 | 0.45 | 1.13 | 0.36 | 0.73 | model, model |
| Logic bench failures, cases, unknown outputs after reset | 0, ≥ 6, 0 | 0, 321, 0 | | | | model, logic (no corner) |
| Duty cycle, jitter, agreement of model and transistors, flow, bring-up | | not built | | | | |

The loop's power counts the analog blocks alone, since the logic runs in d_cosim. Every locked run settled within 0.12 fine codes of its preset. The logic bench runs 321 cases around the models fitted at ss, tt and ff (committed in tests/cases): every ratio at 8 start phases, forced loop gains, slips and held offsets, loss of lock, resets, unreachable ratios, and supply and temperature ramps through the band hops. Its worst lock time is 4.64 µs, at the ff fit. doc/plots holds the DCO tuning curves, the transistor lock transient at tt and the model's lock from reset at tt, each made from that run except the tuning curves, which come from the dco bench at tt in the DCO's own page ("DCO and output driver").

The loop bench's analog top holds 875 FinFETs, and a whole bench at one corner took 1,178 to 1,665 s of CPU, at 22 to 25 µs per FinFET and time step. The model bench took 6 to 8 CPU-minutes a corner and the logic bench 2. That .ci/run took 2,478 s of wall time on 8 cores, 527 s of it in the short tests.

Since that run the DCO's fine bank grew to 6.5 fins a code and its fixed load fell to 24.5 fF, the PI filter carries the fine code's fraction by error feedback in lock, and the duty, noise and agreement parts and two circuit faults were added. The table above is therefore of the earlier design; the figures of the present design come from the whole sign-off run of .ci/run, and the table of margins at ss_wire2 beside ss is to be made from that run with benches/margins.py.

Rows not met, and parts not built, are listed in signoff/pending with their reasons.

Getting started
---------------

The project needs the machine's EDA tools on PATH (ngspice with its XSPICE code models and the Icarus bridge for d_cosim, xschem, Icarus Verilog, Verilator), the ASAP7 kit under $PDK_ROOT, and `signoff`, the project's sign-off command, which is installed on the machine and not part of this repository. On a fresh machine:

```
python3 -m pip install -r requirements.txt
make all
```

The closed loop at the typical corner, with every analog block as transistors:

```
make loop-tt
```

The short tests, which `.ci/run` also runs before the whole sign-off:

```
make test
```

`make signoff` runs `signoff run signoff/akita.toml` over every corner. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Layout of the repository
------------------------

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells and symbols, SPICE levels above them (tdc, retime, swallow, divider, analog_top) |
| rtl/ | SystemVerilog logic, one product top (akita_logic) |
| model/ | real-number SystemVerilog models of the analog blocks and the model top |
| benches/ | ngspice decks and the scripts of command benches (dco, divider, tdc, loop, model, logic), the d_cosim shim, measurements |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| tests/ | short tests; tests/cases holds the committed model fits, tests/faults the planted bugs, tests/behavioural the loop closed on behavioural blocks |
| mk/ | make fragments of the logic, the models and the benches |
| doc/ | design review table, design notes, failure notes, plots |
