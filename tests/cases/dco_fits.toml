# ==============================================================================
# dco_fits.toml                  DCO tuning fits for the logic bench
# ==============================================================================
# f = A * (P0 + 512*band + code)**gamma in Hz, the model's PowerLawDco. One table a corner
# and temperature end; retype P0, A and gamma from a new DCO bench run.

# ---- typical, 25 C -------------------------------------------------------------
[tt_25]
corner = "tt"
temp   = 25
P0     = 3777.0
A      = 2.31718e7
gamma  = 0.41874
source = "eight points read from the tuning plot of the DCO bench at tt, 25 C, 1.8 V (CI run on commit a9b039c, schematic)"

# ---- corners at both temperature ends ------------------------------------------
# Until each corner's own run is fitted, these are tt_25 scaled to the end figures of the
# same CI run: fmin 811 MHz at tt, -40 C, 851.3 MHz at ff, -40 C, fmax 1143.1 MHz at ss,
# 105 C, and a spread at a fixed code of 1.166 over process and 1.304 over temperature.
[tt_m40]
corner = "tt"
temp   = -40
P0     = 3777.0
A      = 2.57323e7
gamma  = 0.41874
source = "tt_25 scaled by 1.1105 (CI run on commit a9b039c, schematic)"

[tt_105]
corner = "tt"
temp   = 105
P0     = 3777.0
A      = 1.97331e7
gamma  = 0.41874
source = "tt_25 scaled by 0.8516 (CI run on commit a9b039c, schematic)"

[ss_m40]
corner = "ss"
temp   = -40
P0     = 3777.0
A      = 2.31625e7
gamma  = 0.41874
source = "tt_25 scaled by 0.9996 (CI run on commit a9b039c, schematic)"

[ss_105]
corner = "ss"
temp   = 105
P0     = 3777.0
A      = 1.77635e7
gamma  = 0.41874
source = "tt_25 scaled by 0.7666 (CI run on commit a9b039c, schematic)"

[ff_m40]
corner = "ff"
temp   = -40
P0     = 3777.0
A      = 2.70114e7
gamma  = 0.41874
source = "tt_25 scaled by 1.1657 (CI run on commit a9b039c, schematic)"

[ff_105]
corner = "ff"
temp   = 105
P0     = 3777.0
A      = 2.07133e7
gamma  = 0.41874
source = "tt_25 scaled by 0.8939 (CI run on commit a9b039c, schematic)"
