# vanlin

vanlin is a fully differential ADC driver with a gain of -1 for the IF chain of a radio receiver, built in IHP SG13G2 with sg13_hv MOS on a 3.0 V to 3.6 V supply from -40 C to 85 C. It drives 1.6 Vppd at 10 MHz into 2 pF on each output from a 100 Ohm differential source, and holds the output common mode at the VOCM pin. The amplifier is a cascoded two-stage Miller OTA with a PMOS input pair, closed by an rppd feedback network. A resistive-sense CMFB sets the common mode, and a weak-inversion bias generator with start-up and a 4-bit trim from pins sets every current. A PD pin turns every current off.

## 1 Block diagram

The signal path and the blocks are shown below. Each block is one hand-written SPICE subcircuit in `netlist/`, and the core (ota and cmfb), the bias generator and the feedback network are each drawn by one Magic script in `layout/` from the kit's device generators.

```
INP --R1--+------------------ R2 || Cf ------------------+
          |      +------------ core ----------------+      |
          +- VIN | ota   PMOS pair, folded cascode, | VOP -+--- OUTP --> ADC, 2 pF
          +- VIP | NMOS output, Cc to cascode source| VON -+--- OUTN --> ADC, 2 pF
          |      | cmfb  rppd sense, error amp      |<---- VOCM
          |      | VCMO, VCMI   joined in vanlin    |      |
          |      +-------------^--------------------+      |
INN --R1--+------------------ R2 || Cf ------------------+
                               | IREFP, IREFN, IREFC, PDH, PDL, PDS, WKN
                 bias  weak-inversion core, start-up, trim, power-down
                       <-- TRIM3..TRIM0, PD   --> IBTEST
```

The blocks are listed in the table below.

| Block | File | Layout | Contents |
|---|---|---|---|
| ota | `netlist/ota.sp` | in the core | PMOS pair M1, M2 and tail M3, NMOS folded cascode, PMOS cascoded top sources, output M4 with source M5, Cc to the cascode source |
| cmfb | `netlist/cmfb.sp` | in the core | 2 x 20 kOhm rppd sense with feed-forward caps, degenerated PMOS pair, cascoded output diodes |
| ota and cmfb, power-down | same files | in the core | clamps of the filtered source gates to their rails, wake-up bypasses across the gate filters, clamps of the folding nodes |
| core | `netlist/core.sp` | `layout/core.tcl` | ota and cmfb, with the CMFB output (VCMO) and the sink input (VCMI) on separate pins |
| bias | `netlist/bias.sp` | `layout/bias.tcl` | beta multiplier (K = 8) in weak inversion, start-up, binary trim DAC, cascoded output mirrors, and the power-down section: rhigh divider on PD, PDH and PDL for the clamps, PDS and WKN for the wake-up bypasses, trickle sinks |
| feedback | `netlist/feedback.sp` | `layout/feedback.tcl` | R1 = 950 Ohm and R2 = 1000 Ohm from equal 250 Ohm rppd units, Cf across R2 |
| vanlin | `netlist/vanlin.sp` | not drawn | the top level |

The three scripts share their device, row, track and pin procedures (`layout/lib.tcl`).

## 2 Ports

The top cell `vanlin` has the ports below.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | differential input from a 100 Ohm source whose common mode is VOCM |
| OUTP, OUTN | output | differential output, 1.6 Vppd full scale, 2 pF on each |
| VOCM | input | output common-mode reference, 1.2 V to 1.4 V; must be driven, as it has no internal DC path |
| TRIM3 to TRIM0 | input | static binary bias trim, VSS or VDD levels, pulled to VSS by about 1 uA when open |
| PD | input | power-down, active high: at VDD level every current is off, at VSS or open vanlin runs; pulled to VSS by 1 MOhm of rhigh, which works with every current off |
| IBTEST | output | mirrored bias current, 50 uA at the target into a tester at 1.0 V through 2 kOhm, tied to VSS in use |
| VDD, VSS | supply | 3.0 V to 3.6 V |

TRIM3 to TRIM0 and IBTEST must stay within VSS - 0.3 V and VDD + 0.3 V, so the trim levels and the tester come up with the supply or after it. An open trim pin reads as 0.

VOCM must be driven by a source of 1.2 V to 1.4 V whenever VDD is up. Left open at tt, the pin rose to 2.37 V as the supply ramped, the bias generator's supply detector, whose threshold follows VOCM, held every bias current off, and both outputs sat at the source's common mode with no gain. With only 100 nF on the pin, it stayed at 0 V and the loop pulled both outputs to 34 mV (`make disturb`, every block extracted, vanlin runs outside CI, section 17.8). The trim code is meant to be set before or with the supply; changed by one code while running, it moves the output common mode by 7.1 mV at most (section 17.7).

PD is active high. At VDD level it turns every current off: the bias core, the start-up, the trim DAC, the output mirrors and so every current of the core and the CMFB. The outputs then rest at the source's common mode through the feedback network. Held at VSS or left open it lets vanlin run, because 1 MOhm of rhigh pulls it to VSS with every current off (about 3 uA from a pin at 3.3 V). PD may be high while the supply ramps up. In slow ramps of the schematic the circuit turned off with PD above 1.04 V to 1.41 V and woke with PD below 0.48 V to 0.55 V (vanlin runs outside CI, section 19.2), so PD should be driven to within 0.3 V of a rail. Its supply current while down, wake-up and turn-off are rows of the project's own (section 3). At 3.6 V, M5's gate sees up to 3.55 V for some tens of nanoseconds during a wake-up, above the 3.3 V of the design rules. While vanlin runs at 3.6 V, XWS in the bias generator holds its gate almost VDD above its drain, above the 3.3 V of the design rules at the fast corners. Both stay listed in `signoff/pending`.

INP, INN and VOCM may be driven while VDD is off. With VDD held at 0 V, a source at a common mode of 1.4 V pushes up to 1.10 mA into the inputs, which reaches the VDD rail through the output stage, and VOCM draws less than 1 nA. With VDD left open into 10 kOhm, the rail rises to 1.04 V and the source supplies up to 112 uA. A tester that holds IBTEST at 1.0 V against an unpowered part drives up to 180 uA through the 2 kOhm series resistor. These are the worst figures of tt, ff_hot and ss_cold from `make backpower`, with every block extracted (vanlin runs outside CI, section 14.3).

## 3 Results

The table below gives the worst figure of each row of the specification over the five corners, and of the project's own rows, as printed by the clean-clone run of `.ci/run` (`make test`, with an empty HOME, beside a copy of the locked files) on commit 6fb3cf9, the design with the power-down mode. Every block is drawn, and the source column names the blocks that each row simulates from their extraction (capacitance only). The whole-circuit rows run in `signoff/vanlin.toml` with the core, the bias generator and the feedback network extracted, and the core and the bias generator with their parallel fingers merged. The trim rows run on the extracted bias generator alone. Each corner runs at the trim code that the production procedure picks for it at 27 C and 3.3 V (code 8 at tt, 13 at ss, 4 at ff). The core, bias, feedback and offsets configurations ended in SIGNOFF PASS, lock checks included, and the macro's in SIGNOFF OPEN on the rows of `signoff/pending`. The vanlin configuration ended in SIGNOFF FAIL on two items, both mended in commit f3ff905: the model bench stopped because its copy of a power-down clamp, which carries picoamperes, differed from the circuit by 2 fA, and the planted CMFB fault's patch no longer applied to the redrawn core. The run took 46 minutes, over the 30 minutes of the plan. Many operating points of that run converged only by ngspice's transient fallback, which signoff noted for hd3, startup, loop_dm, loop_cm, noise, psrr and powerdown, and which makes each run slower. A whole run of `.ci/run` on the mended commit was not made.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Gain at 10 MHz, tt | -0.1 to 0.1 dB | -0.020 dB | tt | core, bias and feedback extracted |
| Gain at 10 MHz | -0.2 to 0.2 dB | -0.059 dB | ff_hot | core, bias and feedback extracted |
| Gain at 10 MHz, drawn feedback network (feedback configuration) | -0.2 to 0.2 dB | -0.059 dB | ff_hot | core, bias and feedback extracted |
| HD3 at 10 MHz, 1.6 Vppd | -66 dBc or less | -97.0 dBc | ss_cold | core, bias and feedback extracted |
| HD3 under mismatch, 8 samples | -66 dBc or less | -108.4 dBc | tt, sample 6 | core, bias and feedback extracted, merged netlists |
| HD3, stretch | -74 dBc or less | -109.5 dBc | tt | core, bias and feedback extracted |
| Differential phase margin | 55 deg or more | 65.5 deg | ff_hot | core, bias and feedback extracted |
| Differential phase margin, drawn core (core configuration) | 55 deg or more | 66.0 deg | ff_hot | core, bias and feedback extracted |
| Differential gain margin | 6 dB or more | 7.7 dB | ss_hot | core, bias and feedback extracted |
| Common-mode phase margin | 45 deg or more | 76.5 deg | ff_cold | core, bias and feedback extracted |
| Common-mode gain margin | 6 dB or more | 16.3 dB | ff_hot | core, bias and feedback extracted |
| Output noise, 1 kHz to 20 MHz | 90 uVrms or less | 67.2 uVrms | ss_hot | core, bias and feedback extracted, `.noise` |
| Bias error after trim, 27 C | 5 % or less | 0.83 % | ss_cold | bias extracted, alone |
| Bias error after trim, drawn bias generator (bias configuration) | 5 % or less | 0.84 % | ss_cold | bias extracted, alone |
| Bias error after trim, 8 samples | 5 % or less | 1.12 % | tt, sample 7 | bias extracted, alone, merged netlist |
| Bias drift to -40 C and 85 C | reported | -20.3 % | ss_cold | bias extracted, alone |
| Power at tt | 33 mW or less | 32.1 mW | tt | core, bias and feedback extracted |
| Start-up from a 10 us ramp | 20 us or less | 10.8 us | ss_cold | core, bias and feedback extracted |
| Model HD3 against transistors at 10 MHz | 3 dB or less | 1.21 dB (commit f3ff905, `signoff sim`; the CI run gave no figure) | tt | model against core, bias and feedback extracted |
| Supply rejection of the output common mode at 1 MHz (project's own) | 30 dB or more | 31.6 dB | ff_hot | core, bias and feedback extracted |
| Supply rejection of the output common mode at 10 MHz (project's own) | 20 dB or more | 27.1 dB | ff_hot | core, bias and feedback extracted |
| Supply rejection of the differential output at 1 MHz, 8 samples (project's own) | 50 dB or more | 61.1 dB | ff_cold, sample 3 | core, bias and feedback extracted, merged netlists |
| Supply current with PD high, tt (project's own) | 1 uA or less | 0.30 uA | tt | core, bias and feedback extracted |
| Supply current with PD high, ff_hot (project's own) | 10 uA or less | 0.50 uA | ff_hot | core, bias and feedback extracted |
| Wake-up from PD falling, codes 0, 15 and production (project's own) | 5 us or less | 3.38 us | ss_cold | core, bias and feedback extracted |
| Turn-off from PD rising, to under 10 uA (project's own) | 1 us or less | 0.60 us | ss_cold | core, bias and feedback extracted |

The figures at each corner are given in the table below, from the same run.

| Corner | Code | HD3 (dBc) | pm_dm (deg) | pm_cm (deg) | f_u dm (MHz) | Noise (uVrms) | Start-up (us) | Power (mW) | CM supply rejection 1 MHz / 10 MHz (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | -109.5 | 71.1 | 85.0 | 298 | 59.5 | 8.8 | 32.1 | 33.2 / 27.4 |
| ss_cold | 13 | -97.0 | 75.4 | 89.7 | 264 | 54.4 | 10.8 | 23.4 | 35.6 / 27.9 |
| ss_hot | 13 | -112.9 | 73.7 | 90.7 | 280 | 67.2 | 10.4 | 34.4 | 34.8 / 27.6 |
| ff_cold | 4 | -107.9 | 67.7 | 76.5 | 316 | 50.7 | 8.1 | 28.7 | 33.4 / 29.6 |
| ff_hot | 4 | -102.0 | 65.5 | 78.5 | 331 | 62.7 | 7.4 | 41.9 | 31.6 / 27.1 |

Power is a row at tt only. Its 42.0 mW at ff_hot is reported here and gates nothing. Start-up rose from 11.2 us to 16.3 us at the slow corners with the supply-rejection cure, 3.7 us inside the 20 us limit; the cure changed only the gate filters and the line caps, and which filter delays the start-up was not separated. The supply-rejection margin at 1 MHz is thin, 1.2 dB at ff_hot. Signoff noted that some operating points of the trim scan converged only by ngspice's transient fallback: in loop_dm at tt (also in the core configuration), in psrr samples 5 at ss_cold and ss_hot and sample 6 at tt, and in the trim run of offset sample 1 at ss_cold; each of those runs picked the code of its corner or sample as the others did. The failure note on the trim scan's false operating point gives a case where a scan took a wrong point.

The DC accuracy of the outputs is held by two rows of the project's own, in `signoff/offsets.toml`, at 30 mismatch samples of the whole circuit with the split netlist of the core and the bias and feedback schematics, each at the corner where it is worst. The table below gives them from the same run, and the vanlin datasheet (section 5) gives the mean, sigma and range at tt, ss_cold, ff_cold and ff_hot. Over 90 samples (three draws of 30) the common-mode sigma is 3.64 mV or less and the differential one 3.23 mV or less at those four corners (vanlin runs outside CI, section 18), so the rows hold on any draw.

| Row | Limit | Sigma | Where |
|---|---|---|---|
| Output common mode against VOCM | 5 mV or less | 2.63 mV | ss_cold, 30 samples |
| Differential output offset | 5 mV or less | 2.94 mV | ff_cold, 30 samples |

The drawn blocks measure 199.5 um x 739.2 um (core), 171.0 um x 646.2 um (bias generator) and 90.0 um x 99.9 um (feedback network), and their layouts are shown in the vanlin datasheet (section 10). The runs outside CI (operating point, mismatch headroom, VOCM step, slow ramps, overload, pins, back-power, the crossings of the ranges, the noise by device group, the phasor model against the transistors, the operating-point convergence, the offsets by device group, the merged netlists against Magic's own, the offsets over 90 samples, the supply rejection with the supply step, the trim code change and the open VOCM, and the power-down mode) are recorded in vanlin runs outside CI, each with its design and views.

## 4 Build and test

The project needs the `signoff` command, which is the project's sign-off tool, together with ngspice 45, Magic, Netgen, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A verdict of `SIGNOFF OPEN` means that every item that fails is listed in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make` | runs the hd3 bench at tt and prints HD3, gain and power |
| `make layout` | draws the core, the bias generator and the feedback network in Magic, extracts them, and writes the merged and split netlists of the core and the merged netlist of the bias generator |
| `make test` | runs the Python tests, measures LU.b and the wide-metal spacing on every drawn block (both read more strictly than the kit's deck reads them), runs `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `signoff sim signoff/vanlin.toml BENCH --corner tt` | runs one bench at one corner while designing |
| `make ramps`, `make pins`, `make backpower`, `make stress`, `make crossings`, `make offset-shares`, `make disturb`, `make pd-cases` | runs outside CI, recorded in vanlin runs outside CI |
| `python3 -m vanlin.psrr_shares write FOLDER`, then `run FOLDER --corner C` and `table FOLDER --corner C` | each bias line's share of the output common mode per volt of supply, with that line held to its rail in a copy of the extracted netlists |
| `make datasheet` | reruns the model, hd3, trim, noise and loop benches and draws the plots of the vanlin datasheet into `doc/plots/` |
| `bash .ci/run` | installs what CI needs and runs `make test` |

There are five sign-off configurations, listed in the table below. Each block that is drawn is simulated from its extraction (capacitance only) in every configuration.

| Configuration | Kind | What it holds |
|---|---|---|
| `signoff/core.toml` | analog | the drawn core (DRC in the kit's deck, LVS in Netgen, extraction), its layout fault, and pm_dm at the five corners |
| `signoff/bias.toml` | analog | the drawn bias generator and bias_trim at the five corners |
| `signoff/feedback.toml` | analog | the drawn feedback network and the gain at the five corners |
| `signoff/vanlin.toml` | models | every row of the specification on the whole circuit, the model, the project's own supply-rejection and power-down rows, and the three circuit faults |
| `signoff/offsets.toml` | models | the project's own rows on the DC offsets of the outputs, 30 mismatch samples of the whole circuit |

The extracted core and bias generator are simulated with their parallel fingers merged (`vanlin/merge_fingers.py`): fingers between the same nets become one transistor of m equal fingers, named after the schematic transistor, and every extracted capacitor is kept. Benches probe the same device names in the merged netlist and in the schematic, and the feedback network, which has no transistor, is simulated as Magic extracts it. The kit draws the length and width offsets of a MOS instance once, without scaling them by its size, so a merged device carries one such draw where Magic's netlist carries one a finger. The offset rows therefore run on the split netlist of the core, which keeps every finger of Magic's extraction in its order and names it after its schematic transistor, so that its samples equal Magic's own to the printed digit. The rows hd3_mismatch and bias_trim_mismatch stay on the merged netlists, which read their worst samples more pessimistically than Magic's own netlists with the same 8 seeds (HD3 2.4 dB and HD2 2.7 dB worse at tt, the trim error 0.03 % higher, vanlin runs outside CI, section 15). The bias and feedback blocks enter the offset rows as schematics, so signoff prints those rows as met "on the schematic". Their devices carried 0.01 mV or less of the common-mode sigma and 0.16 mV or less of the differential one in the share runs of vanlin runs outside CI, section 13.4.

The benches are plain ngspice decks in `benches/`. Every whole-circuit bench first applies the production trim code (`benches/lib/trim.inc`) and checks the operating state (output common mode within 50 mV of VOCM, tail current within 30 % of 1.2 mA) before it prints a row figure. The FFT, the harmonic measurement and the production trim procedure are Python in `vanlin/`, with tests in `tests/`.

The phasor model of HD2, HD3 and output noise is the command bench `model` (`vanlin/model_bench.py`). It runs the whole circuit at the corner for its operating point, its AC responses to the source and to a unit current at each nonlinear element and noise source, and its own transistor transient, then sweeps a copy of each transistor and rppd of the core and the feedback network about its operating point with the mismatch values drawn for it. `vanlin/taylor.py` fits the nonlinear coefficients of Design Criteria for Low Distortion in Feedback Opamp Circuits (Appendix A), and `vanlin/phasor.py` evaluates the book's phasor method on the whole circuit and the output noise from the devices' own noise densities. The bench prints the model's and the transistors' HD3 and their difference, which the model_agreement row holds to 3 dB at tt, and leaves `model_report.txt` with the terms of HD3 and HD2 largest first and the noise by device group. The vanlin datasheet (`doc/datasheet.rst`) gives its curves beside transistor points, and vanlin runs outside CI (section 11) compares the two.

## 5 Open items

The rows and parts that are not met or not built yet are listed in `signoff/pending`. Every row of the specification, both offset rows, the three supply-rejection rows and the four power-down rows are met in the last clean-clone run, except the model agreement, which gave no figure there and is mended after it. The whole macro, the next step of the plan, is listed as not built, and two gate voltages at 3.6 V as not met: M5's during a wake-up (3.55 V against 3.3 V), and, while vanlin runs, XWS's in the bias generator, which holds its gate almost VDD above its drain, above the 3.3 V of the design rules at the fast corners. The last clean-clone CI run took 46 minutes, over the plan's 30, with many operating points converging only by ngspice's transient fallback; that is not mended. The trim scan of the benches accepts whatever operating point ngspice returns at each code; one run outside CI took a false point and a wrong code, which is not yet guarded (see the failure note on the trim scan's false operating point). Design failures met so far are kept as short notes under `doc/failures/`, and the review findings with their coverage in vanlin design review findings.
