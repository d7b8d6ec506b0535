# Release run: the benches found the system's interpreter

`signoff run signoff/pll.toml --release`, typed by hand in a built clone of commit be8cc2e, ended
with the model and logic benches exiting 1 at every corner (ModuleNotFoundError: No module named
'cocotb_tools'), so eleven rows had no value.

Cause: the bench commands call `python3`. The Makefile puts the project's environment
(`.venv/bin`) first on PATH for every target, so `make test` and `make signoff` find cocotb, but a
`signoff run` typed outside make finds the system's interpreter, which has no cocotb.

Fix: `make release` runs both configurations with `--release` under the Makefile's PATH. The
release run of the README was then made with `.venv/bin` first on PATH.
