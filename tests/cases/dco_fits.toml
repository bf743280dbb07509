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
# Each is fitted to one run at the corner's supply with
# `python3 benches/logic_plant.py POINTS.csv VDD`, which prints the three lines to retype.
[tt_m40]
corner = "tt"
temp   = -40
P0     = 2891.4
A      = 2.45974e7
gamma  = 0.43762
source = "scratch run of the DCO bench's deck and measurement (benches/dco.py), 1.8 V, bands 0, 2 to 30 and 31 at codes 0 and 1023, circuits of commit a9b039c, schematic: fmin 810.9 MHz, fmax 1862.7 MHz, worst fit error 0.78%"

[tt_105]
corner = "tt"
temp   = 105
P0     = 6459.6
A      = 1.01730e7
gamma  = 0.46969
source = "scratch run of the DCO bench's deck and measurement (benches/dco.py), 1.8 V, bands 0, 2 to 30 and 31 at codes 0 and 1023, circuits of commit a9b039c, schematic: fmin 626.9 MHz, fmax 1147.1 MHz, worst fit error 0.08%"

[ss_m40]
corner = "ss"
temp   = -40
P0     = 2987.3
A      = 2.47059e7
gamma  = 0.43401
source = "scratch run of the DCO bench's deck and measurement (benches/dco.py), 1.71 V, bands 0, 2 to 30 and 31 at codes 0 and 1023, circuits of commit a9b039c, schematic: fmin 799.5 MHz, fmax 1810.1 MHz, worst fit error 0.39%"

[ss_105]
corner = "ss"
temp   = 105
P0     = 5252.1
A      = 1.30560e7
gamma  = 0.44695
source = "scratch run of the DCO bench's deck and measurement (benches/dco.py), 1.71 V, bands 0, 2 to 30 and 31 at codes 0 and 1023, circuits of commit a9b039c, schematic: fmin 601.5 MHz, fmax 1143.1 MHz, worst fit error 0.14%"

[ff_m40]
corner = "ff"
temp   = -40
P0     = 3496.5
A      = 1.90149e7
gamma  = 0.46425
source = "scratch run of the DCO bench's deck and measurement (benches/dco.py), 1.89 V, all 32 bands at codes 0 and 1023, circuits of commit a9b039c, schematic: fmin 851.3 MHz, fmax 1897.9 MHz, worst fit error 1.34% (band 0, code 0)"

[ff_105]
corner = "ff"
temp   = 105
P0     = 8377.0
A      = 7.28328e6
gamma  = 0.49927
source = "scratch run of the DCO bench's deck and measurement (benches/dco.py), 1.89 V, bands 0, 2 to 30 and 31 at codes 0 and 1023, circuits of commit a9b039c, schematic: fmin 660.8 MHz, fmax 1151.6 MHz, worst fit error 0.21%"
