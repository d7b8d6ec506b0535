# Model bench: the node shunt loaded the varactors

The model bench's oscillator decks (filter and load, supply transfers, pushing, impulse
sensitivity, tank and bias noise) carried `.options rshunt=1e12`, which had been added so that the
operating point of the whole oscillator converged at ff. The kit's varactors are charge-defined,
and ngspice gives each one an internal node. The shunt loads that node, which puts a loss on every
varactor of about a Q of 40 at 4 GHz. The tank the bench measured was therefore lossier than the
one that the vco bench and the loop bench simulate.

## Cause

With the shunt the oscillator ran 8.6 to 10.6 MHz faster and its amplitude was about 68 mV lower.
With 1e15 or with no shunt it agrees with the vco bench within 0.1 MHz. The tank loss, phase noise,
pushing and supply paths of the model bench came from that lossy tank.

## Fix

- The shunt is gone from every model-bench deck.
- The decks that hold the oscillator's bias blocks start the operating point with `.nodeset` on
  the varactor bias nets, dac_gate, iref_string, vbg and, where the regulator drives it, vreg
  (`bias_nodeset` in `model/characterise.py`, values as in `benches/startup.sp`).
- Without the shunt the supply-transfer deck still failed at ff: gmin and source stepping both
  failed, because the deck held the phase detector, pump and CMOS dividers, whose flops have no
  unique state. With the dividers gone the retimer's clock inputs float too. The deck now leaves
  out the same blocks as the oscillator's operating-point deck (pfd, lock_window, charge_pump,
  cml_to_cmos, tspc_div2, cmos_div4, fb_retime). They draw nothing from the rails that the
  transfers read, apart from the retimer's share of the vreg load.
- The runner now fails a deck whose log says "source stepping failed". Before this, ngspice went on
  after all three steppings had failed and wrote AC results from an unconverged point (a bias-path
  ratio of 1033).

## Figures before and after

Model estimates with the extracted VCO core and the other blocks as schematics, each from one
`signoff sim signoff/pll.toml model` run on the old filter and pump. "Before" at tt is a run of the
unchanged tree (build/runs/old_model_tt); at ss and ff it is the last CI run of commit 6881460 as
listed in README, which prints no tank loss or pushing per path. "After" is the tree with the shunt
removed and the load on vctrl still read at the static operating point (build/runs/model_tt,
model_ss, model_ff_a). Lock times of the tt and ss runs are missing because those runs were made
without the project's Python environment on PATH, so cocotb was not found.

| Figure | tt before | tt after | ss before (CI) | ss after | ff before (CI) | ff after |
|---|---|---|---|---|---|---|
| tank, differential peak (V) | 0.787 | 0.854 | | 0.812 | | 0.890 |
| tank loss at f0 (ohm, differential) | 302 | 318 | | 276 | | 338 |
| pushing from vreg (MHz/V) | 23.36 | 24.03 | | 29.97 | | 9.47 |
| bias path, near DC (MHz/V) | -1.122 | -1.802 | | -1.624 | | -2.527 |
| pn_1mhz_dbc | -111.7 | -111.9 | -109.3 | -109.6 | -113.8 | -114.0 |
| jitter_vco_ps | 0.1155 | 0.1063 | | 0.1487 | | 0.0813 |
| jitter_pump_ps | 0.7119 | 0.7119 | | 0.9162 | | 0.5567 |
| jitter_ps | 0.7705 | 0.7693 | 0.99 | 0.9840 | 0.61 | 0.6117 |
| supply_bias_ps | 0.352 | 0.566 | | 0.336 | | 1.130 |
| supply_jitter_ps | 0.648 | 0.486 | | 0.509 | | 0.279 |
| bandwidth_mhz | 1.376 to 1.791 | 1.376 to 1.791 | 1.277 to | 1.278 to 1.684 | to 1.906 | 1.453 to 1.906 |
| phase_margin_deg | 56.58 | 56.60 | 55.8 | 55.85 | 56.6 | 56.61 |
| spur_dbc | -83.7 | -83.7 | -82.3 | -82.2 | | -86.3 |
| lock_time_us | | | | | 30.1 | 30.10 |

The CI run printed a supply jitter of 0.42 to 0.65 ps over the corners, 0.65 ps at tt. The loop
figures hardly move, because the load on vctrl was read at an operating point where the tank does
not swing. The oscillator figures move as the vco bench would predict: a larger swing, less loss
and a little lower oscillator noise. The supply jitter at tt falls, although the bias path's own
share grows, because the paths add with their phases and the bias path now partly cancels the
buffer path.
