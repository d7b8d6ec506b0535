# Model bench

The model bench (`python3 -m model.bench`) measures at its corner
what the loop model needs, fits the model and prints the model's rows. Every deck includes the
corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and nothing is read from another bench or kept
between runs. Where a deck needs several blocks it takes them from circuits/pll.spice, with the
blocks it does not need taken out and inner nets made ports, so the block ports follow that file.
Every figure it prints is a model estimate fitted to simulations of the schematics.

## Block measurements

| Quantity | Run |
|---|---|
| R, C1, C2 | AC admittance of loop_filter from 10 kHz to 100 MHz, fitted by one least-squares solve |
| load on vctrl | the pump's share from the same AC run (switches open, read at 1 MHz); the oscillator's share while it runs, from the charge of a 10 mV step of vctrl up and down, read 30 ns later, at 0.5, 0.9 and 1.3 V |
| up and down current | pump between crystal buffers, fb 2 ns late or early, at 0.5 to 1.3 V |
| reset pulse, PFD delay | the same deck at zero offset |
| divider delay | oscillator phase steps of 25 ps at five advances of the fb edge, the advance at which half a step arrives |
| fb per volt | 20 mV steps of vdd18 and vreg on the divider chain, fb less ref at the PFD inputs |
| oscillator table | trim sweep on band 8, all 16 bands at the search trim, one band's tuning at five control voltages |
| static offset | net charge of a cycle at two fb offsets, with the pump held at the lock voltage |
| offset per volt | net charge at the null at 1.3 V before and after a 20 mV step of vdd18, with steps of 1/4000 of a period |

The search trim is the lowest code whose detector margin (vpeak less vthresh) stays above zero.
The table keeps the amplitude as that margin plus 0.40 V, so amp_low in the model asserts exactly
where the margin turns negative.

## Rows

- Bandwidth and margin come from the linear loop at vctrl 0.5, 0.9 and 1.3 V and at 122, 125 and 128 MHz, each on its lock band. The capacitance at vctrl is the filter's C2 plus the load measured at that control voltage.
- The spur is the vctrl ripple at fref in lock (fb at the static offset, six reference cycles, the last two compared) times Kvco at the lock voltage. The oscillator's load on vctrl is its measured capacitance in this deck. With the oscillator blocks themselves (cross pair taken out) a run costs five times as much, and the spur at tt and 125 MHz came out 0.8 dB higher (-81.3 against -82.1 dBc).
- Supply jitter adds every path from the 1.8 V rail with its phase through the loop: the regulator (vreg per volt of vdd18 at 1 MHz times the pushing from vreg), the bias, bank, buffer and detector rails, fb from vdd18 and from vreg, and the pump's offset per volt at 1.3 V.
- Random jitter sums the oscillator (impulse sensitivity from 20 kicks of 20 fC in one run at 200 steps a cycle, with the cross-pair noise at 20 bias points of the cycle and the tank's own loss), the tail and bias noise through the frequency per unit of tail current, the pump's output noise times its on-time share, the PFD input stage, the regulator's noise through pushing and through fb, and 4kTR of the filter resistor. The reference is taken as noiseless.
- Cold start runs the logic in Icarus under cocotb on the fitted model at 122, 125 and 128 MHz, with the oscillator offset by the start-up deck's vreg, vbank and bias nodes.

## Results

Each figure is a model estimate with the extracted VCO core and the other blocks as schematics,
from one `signoff sim signoff/pll.toml model` run a corner (build/runs/model_tt_c, model_ss_c and
model_ff_c: no node shunt, running load, pump at 100 uA, R 34 kohm).

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| bandwidth_mhz | 1.415 to 1.831 | 1.330 to 1.733 | 1.491 to 1.998 | 1.2 to 3.0 |
| phase_margin_deg | 57.89 | 57.86 | 58.10 | at least 55 |
| spur_dbc | -81.5 | -79.8 | -84.1 | at most -40 |
| jitter_ps | 0.746 | 0.940 | 0.600 | at most 1.5 (tt) |
| supply_jitter_ps | 0.503 | 0.479 | 0.277 | at most 4 |
| lock_time_us | 29.70 | 28.93 | 30.10 | at most 40 |
| pn_1mhz_dbc | -111.9 | -109.6 | -114.0 | at most -110 (stretch, tt) |

The pump is the largest share of the random jitter at every corner (0.69 ps at tt). The decks
carry no node shunt (model-bench-node-shunt.md), and the load on vctrl has its own note.

## Estimates and their limits

- A rail path's slow part is scaled by its own filter's transfer at 1 MHz, read at a node that follows the filter: the worst of the core current and the varactor taps for the bias rail, vbank for the bank rail and the buffer's input bias for the buffer. The fast part, read from 2 to 6 ns after a step inside the run, is taken at full value.
- The PFD input stage is biased at its threshold for .noise, and its output noise is counted only from 1/(pi t_edge) upward, with t_edge the rail over the edge's slew. It is counted once for each input. The retimer's own stages are not run by .noise, so the divider chain reaches the sum only through the noise of vreg.
- The oscillator's tail node is not kicked, so the cross pair's noise into the tail at twice the oscillator frequency is left out.
- Before start falls, the start-up offset is held at its value at that moment, because the logic does not count then and the nodes are far outside the range of the measured sensitivities.
