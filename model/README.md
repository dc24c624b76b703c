# model/: the statistical-eye model of the read lane

Every figure from here is a **model** figure, an estimate: it assumes 1 mV rms Gaussian noise and 8 ps
rms strobe jitter at the slicer (unless the parameters say otherwise), independent equiprobable bits,
correct past decisions and a linear front end, with the parameters of one corner.

| file | what |
|---|---|
| `rlgc.py` | reads `channel/rlgc.txt` (the one source of the channel's numbers, also read by `channel/rlgc.tcl`), the same derivation and loss fits as the ladder generator |
| `channel.py` | the route in scikit-rf (one line: the ladder's own cells, or uniform lines) and as three coupled lines (chain matrices, the ladder's cells with its kl and kc); the pad's pulse response and the neighbours' far-end crosstalk |
| `frontend.py` | the front-end parameters: `check`, `load`, `fit` (block-simulation results as arrays), the slicer-input pulse |
| `params_default.json` | the typical corner's parameters typed from the model bench's fit at that corner, each with its source (no strobe table: the logic bench's set) |
| `stateye.py` | the statistical eye, the conditioned eye, margin maps, best taps; `python3 -m model.stateye` |
| `margin.py` | the byte's eight margin maps and its common window; `python3 -m model.margin` |
| `pinmodel.py` | `PinModel`, one pin as the logic's bench sees it (`word8`, calibration mode with both h1 signs, faults) |
| `fitbench.py` | the model bench's fit (`python3 -m model.fitbench`): front end, pad load, taps, offsets, the strobe table's sampling instants, the sampling instant's kickback (deck K), then the statistical eye |
| `lanecmp.py` | the model's side of the lane bench: the logic's codes checked, the cursor time, the conditioned eye for the lane's own bit runs as the lane reads it (`python3 -m model.lanecmp`) |
| `make_channel_ref.py` | writes `tests/cases/channel_pulse_ref.txt` from the ngspice ladder (89, 90, 91 mm) |
| `checks.py` | the small harness of `tests/test_model*.py` |

Commands (from the repository root):

    python3 -m model.stateye --params model/params_default.json [--pin N | --board-mm MM] [--dfe-study]
    python3 -m model.margin --params model/params_default.json
    python3 scripts/plot_stateye.py --out build/model/stateye_typ.png
    python3 -m model.make_channel_ref            # ngspice, one process, about 12 s
    python3 tests/test_model.py; python3 tests/test_model_channel.py

Packages: numpy 2.4.6, scikit-rf 2.3.0 (with scipy 1.17.1 and pandas 3.1.2 beneath it), matplotlib
3.11.2 for the plot scripts (installed by .ci/setup: the own tests run scripts/plot_margin.py).
