# Model bench against its step bounds

`signoff sim runs/model_step.toml model_step --corner tt` (extracted ilfd1 with its loads as the top loads it). Pads 248.4 to 250.3 mVpp over every lock run, mean 249.9.

## Lock runs

| side | frequency (GHz) | 1/(35 fin) | 1/(100 fin) |
|---|---|---|---|
| lower | 35.7500 | divides | divides |
| lower | 35.5000 | does not divide | divides |
| upper | 80.2500 | divides | divides |
| upper | 80.5000 | does not divide | does not divide |

## Free-running ring and the model

| free-running step | f0 (GHz) | swing (mV peak) | kappa | model lower (GHz) | model upper (GHz) | edge_err (GHz) |
|---|---|---|---|---|---|---|
| 0.25p | 30.483 | 189.4 | 0.924 | 35.758 | 81.602 | 1.227 |
| 0.125p | 30.488 | 189.4 | 0.924 | 35.789 | 81.617 | 1.242 |
| 1.5p | 30.268 | 189.2 | 0.931 | 35.477 | 81.117 | 0.742 |

Stage edges at 1/(35 fin): 35.625 and 80.375 GHz.
