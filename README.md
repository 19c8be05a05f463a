# vanlin

vanlin is a fully differential ADC driver with a gain of -1 for the IF chain of a radio receiver, built in IHP SG13G2 with sg13_hv MOS on a 3.0 V to 3.6 V supply from -40 C to 85 C. It drives 1.6 Vppd at 10 MHz into 2 pF on each output from a 100 Ohm differential source, and holds the output common mode at the VOCM pin. The amplifier is a cascoded two-stage Miller OTA with a PMOS input pair, closed by an rppd feedback network. A resistive-sense CMFB sets the common mode, and a weak-inversion bias generator with start-up and a 4-bit trim from pins sets every current.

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
                               | IREFP, IREFN, IREFC
                 bias  weak-inversion core, start-up, trim
                       <-- TRIM3..TRIM0       --> IBTEST
```

The blocks are listed in the table below.

| Block | File | Layout | Contents |
|---|---|---|---|
| ota | `netlist/ota.sp` | in the core | PMOS pair M1, M2 and tail M3, NMOS folded cascode, PMOS cascoded top sources, output M4 with source M5, Cc to the cascode source |
| cmfb | `netlist/cmfb.sp` | in the core | 2 x 20 kOhm rppd sense with feed-forward caps, degenerated PMOS pair, cascoded output diodes |
| core | `netlist/core.sp` | `layout/core.tcl` | ota and cmfb, with the CMFB output (VCMO) and the sink input (VCMI) on separate pins |
| bias | `netlist/bias.sp` | `layout/bias.tcl` | beta multiplier (K = 8) in weak inversion, start-up, binary trim DAC, cascoded output mirrors |
| feedback | `netlist/feedback.sp` | `layout/feedback.tcl` | R1 = 950 Ohm and R2 = 1000 Ohm from equal 250 Ohm rppd units, Cf across R2 |
| vanlin | `netlist/vanlin.sp` | not drawn | the top level |

The three scripts share their device, row, track and pin procedures (`layout/lib.tcl`).

## 2 Ports

The top cell `vanlin` has the ports below.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | differential input from a 100 Ohm source whose common mode is VOCM |
| OUTP, OUTN | output | differential output, 1.6 Vppd full scale, 2 pF on each |
| VOCM | input | output common-mode reference, 1.2 V to 1.4 V |
| TRIM3 to TRIM0 | input | static binary bias trim, VSS or VDD levels, pulled to VSS by about 1 uA when open |
| IBTEST | output | mirrored bias current, 50 uA at the target into a tester at 1.0 V through 2 kOhm, tied to VSS in use |
| VDD, VSS | supply | 3.0 V to 3.6 V |

TRIM3 to TRIM0 and IBTEST must stay within VSS - 0.3 V and VDD + 0.3 V, so the trim levels and the tester come up with the supply or after it. An open trim pin reads as 0.

INP, INN and VOCM may be driven while VDD is off. With VDD held at 0 V, a source at a common mode of 1.4 V pushes up to 1.10 mA into the inputs, which reaches the VDD rail through the output stage, and VOCM draws less than 1 nA. With VDD left open into 10 kOhm, the rail rises to 1.04 V and the source supplies up to 112 uA. A tester that holds IBTEST at 1.0 V against an unpowered part drives up to 168 uA through the 2 kOhm series resistor. These are the worst figures of tt, ff_hot and ss_cold from `make backpower`, with the extracted core.

## 3 Results

The table below gives the worst figure of each row of the specification over the five corners, as printed by `signoff run signoff/vanlin.toml` in `make test` on a clean clone. Every bench simulates the drawn core (ota and cmfb) from its extracted netlist, capacitance only, with the bias and feedback blocks as schematics, so the source column names the view of the block that sets each row. The trim rows run on the bias block alone. signoff prints every row of this configuration as met "on the schematic", although the core that they simulate is the extracted netlist. Each corner runs at the trim code that the production procedure picks for it at 27 C and 3.3 V (code 8 at tt, 12 at ss, 4 at ff).

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Gain at 10 MHz, tt | -0.1 to 0.1 dB | -0.018 dB | tt | extracted core |
| Gain at 10 MHz | -0.2 to 0.2 dB | -0.067 dB | ff_cold | extracted core |
| HD3 at 10 MHz, 1.6 Vppd | -66 dBc or less | -97.0 dBc | ss_cold | extracted core |
| HD3 under mismatch, 8 samples | -66 dBc or less | -110.3 dBc | tt | extracted core |
| HD3, stretch | -74 dBc or less | -111.9 dBc | tt | extracted core |
| Differential phase margin | 55 deg or more | 68.2 deg | ff_hot | extracted core |
| Differential gain margin | 6 dB or more | 7.7 dB | ss_hot | extracted core |
| Common-mode phase margin | 45 deg or more | 68.8 deg | ff_cold | extracted core |
| Common-mode gain margin | 6 dB or more | 20.1 dB | ff_cold | extracted core |
| Output noise, 1 kHz to 20 MHz | 90 uVrms or less | 76.8 uVrms | ss_hot | extracted core, `.noise` |
| Bias error after trim, 27 C | 5 % or less | 0.95 % | ss corners | bias schematic |
| Bias error after trim, 8 samples | 5 % or less | 1.00 % | tt | bias schematic |
| Bias drift to -40 C and 85 C | reported | -20.3 % | ss corners | bias schematic |
| Power at tt | 33 mW or less | 30.1 mW | tt | extracted core |
| Start-up from a 10 us ramp | 20 us or less | 10.1 us | ss_cold | extracted core |
| Model HD3 against transistors at 10 MHz | 3 dB or less | 1.30 dB | tt | model against extracted core |

The figures at each corner are given in the table below, from the same run.

| Corner | HD3 (dBc) | pm_dm (deg) | pm_cm (deg) | f_u dm (MHz) | Noise (uVrms) | Start-up (us) | Power (mW) |
|---|---|---|---|---|---|---|---|
| tt | -111.9 | 73.5 | 76.0 | 312 | 68.1 | 8.0 | 30.1 |
| ss_cold | -97.0 | 77.7 | 79.3 | 272 | 63.5 | 10.1 | 21.4 |
| ss_hot | -114.9 | 76.0 | 80.4 | 290 | 76.8 | 9.5 | 31.5 |
| ff_cold | -110.5 | 70.3 | 68.8 | 330 | 58.3 | 7.5 | 27.1 |
| ff_hot | -101.4 | 68.2 | 70.9 | 347 | 70.7 | 7.0 | 39.4 |

Power is a row at tt only. Its 39.4 mW at ff_hot is reported here and gates nothing. The runs outside CI (operating point, mismatch headroom, VOCM step, slow ramps, overload, pins, back-power, the crossings of the ranges, the noise by device group and the phasor model against the transistors) are recorded in vanlin runs outside CI.

## 4 Build and test

The project needs the `signoff` command, which is the project's sign-off tool, together with ngspice 45, Magic, Netgen, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A verdict of `SIGNOFF OPEN` means that every item that fails is listed in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make` | runs the hd3 bench at tt and prints HD3, gain and power |
| `make layout` | draws the core, the bias generator and the feedback network in Magic, extracts them, and writes the merged and split netlists of the core and the merged netlist of the bias generator |
| `make test` | runs the Python tests, measures LU.b and the wide-metal spacing on every drawn block, runs `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `signoff sim signoff/vanlin.toml BENCH --corner tt` | runs one bench at one corner while designing |
| `make ramps`, `make pins`, `make backpower`, `make stress`, `make crossings`, `make offset-shares` | runs outside CI, recorded in vanlin runs outside CI |
| `make datasheet` | reruns the model, hd3, trim, noise and loop benches and draws the plots of the vanlin datasheet into `doc/plots/` |
| `bash .ci/run` | installs what CI needs and runs `make test` |

There are five sign-off configurations, listed in the table below. Each block that is drawn is simulated from its extraction (capacitance only) in every configuration.

| Configuration | Kind | What it holds |
|---|---|---|
| `signoff/core.toml` | analog | the drawn core (DRC in the kit's deck, LVS in Netgen, extraction), its layout fault, and pm_dm at the five corners |
| `signoff/bias.toml` | analog | the drawn bias generator and bias_trim at the five corners |
| `signoff/feedback.toml` | analog | the drawn feedback network and the gain at the five corners |
| `signoff/vanlin.toml` | models | every row of the specification on the whole circuit, the model, and the two circuit faults |
| `signoff/offsets.toml` | models | the project's own rows on the DC offsets of the outputs, 30 mismatch samples of the whole circuit |

The extracted core and bias generator are simulated with their parallel fingers merged (`vanlin/merge_fingers.py`): fingers between the same nets become one transistor of m equal fingers, named after the schematic transistor, and every extracted capacitor is kept. Benches probe the same device names in the merged netlist and in the schematic, and the feedback network, which has no transistor, is simulated as Magic extracts it. The kit draws the length and width offsets of a MOS instance once, without scaling them by its size, so a merged device carries one such draw where Magic's netlist carries one a finger. The offset rows therefore run on the split netlist of the core, which keeps every finger of Magic's extraction in its order and names it after its schematic transistor, so that its samples equal Magic's own to the printed digit. The rows hd3_mismatch and bias_trim_mismatch stay on the merged netlists, which read them more pessimistically than Magic's own netlists (MISMATCH_FIGURES, vanlin runs outside CI, section 15). The bias and feedback blocks enter the offset rows as schematics, whose share of either offset is 0.01 mV or less.

The benches are plain ngspice decks in `benches/`. Every whole-circuit bench first applies the production trim code (`benches/lib/trim.inc`) and checks the operating state (output common mode within 50 mV of VOCM, tail current within 30 % of 1.2 mA) before it prints a row figure. The FFT, the harmonic measurement and the production trim procedure are Python in `vanlin/`, with tests in `tests/`.

The phasor model of HD2, HD3 and output noise is the command bench `model` (`vanlin/model_bench.py`). It runs the whole circuit at the corner for its operating point, its AC responses to the source and to a unit current at each nonlinear element and noise source, and its own transistor transient, then sweeps a copy of each transistor and rppd of the core and the feedback network about its operating point with the mismatch values drawn for it. `vanlin/taylor.py` fits the nonlinear coefficients of Design Criteria for Low Distortion in Feedback Opamp Circuits (Appendix A), and `vanlin/phasor.py` evaluates the book's phasor method on the whole circuit and the output noise from the devices' own noise densities. The bench prints the model's and the transistors' HD3 and their difference, which the model_agreement row holds to 3 dB at tt, and leaves `model_report.txt` with the terms of HD3 and HD2 largest first and the noise by device group. The vanlin datasheet (`doc/datasheet.rst`) gives its curves beside transistor points, and vanlin runs outside CI (section 11) compares the two.

## 5 Open items

The rows and parts that are not met or not built yet are listed in `signoff/pending`, which holds none at present. Design failures met so far are kept as short notes under `doc/failures/`, and the review findings with their coverage in vanlin design review findings.
