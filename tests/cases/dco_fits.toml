# ==============================================================================
# dco_fits.toml                  DCO tuning fits for the logic bench
# ==============================================================================
# f = A * (P0 + 512*band + code)**gamma in Hz, the model's PowerLawDco. One table a corner
# and temperature end, each fitted to the corner supply's points of one DCO bench run with
# `python3 benches/logic_plant.py dco_points.csv VDD`, which prints the lines to retype.

# ---- typical, 25 C -------------------------------------------------------------
[tt_25]
corner = "tt"
temp   = 25
P0     = 1917.9
A      = 2.38874e7
gamma  = 0.43790
source = "DCO bench, signoff sim signoff/plurell.toml dco --corner tt -j 2 on commit 4df30fb, run folder tt, schematic, 1.8 V, 32 bands at codes 0, 512 and 1023: fmin 665.2 MHz, fmax 1779.0 MHz, worst fit error 1.64% (band 0, code 0)"

# ---- corners at both temperature ends ------------------------------------------
[tt_m40]
corner = "tt"
temp   = -40
P0     = 1269.4
A      = 3.24274e7
gamma  = 0.43289
source = "DCO bench, signoff sim signoff/plurell.toml dco --corner tt -j 2 on commit 4df30fb, run folder tt_temp_-40, schematic, 1.8 V, 32 bands at codes 0, 512 and 1023: fmin 738.5 MHz, fmax 2256.5 MHz, worst fit error 3.15% (band 0, code 0)"

[tt_105]
corner = "tt"
temp   = 105
P0     = 3188.8
A      = 1.32346e7
gamma  = 0.46591
source = "DCO bench, signoff sim signoff/plurell.toml dco --corner tt -j 2 on commit 4df30fb, run folder tt_temp_105, schematic, 1.8 V, 32 bands at codes 0, 512 and 1023: fmin 568.1 MHz, fmax 1343.4 MHz, worst fit error 0.41% (band 31, code 1023)"

[ss_m40]
corner = "ss"
temp   = -40
P0     = 1284.1
A      = 3.56080e7
gamma  = 0.42097
source = "DCO bench, signoff sim signoff/plurell.toml dco --corner ss -j 2 on commit 4df30fb, run folder ss_temp_-40, schematic, 1.71 V, 32 bands at codes 0, 512 and 1023: fmin 736.9 MHz, fmax 2206.8 MHz, worst fit error 1.65% (band 0, code 0)"

[ss_105]
corner = "ss"
temp   = 105
P0     = 2561.2
A      = 1.65134e7
gamma  = 0.44536
source = "DCO bench, signoff sim signoff/plurell.toml dco --corner ss -j 2 on commit 4df30fb, run folder ss, schematic, 1.71 V, 32 bands at codes 0, 512 and 1023: fmin 546.8 MHz, fmax 1346.1 MHz, worst fit error 0.47% (band 0, code 0)"

[ff_m40]
corner = "ff"
temp   = -40
P0     = 1552.5
A      = 2.68873e7
gamma  = 0.45285
source = "DCO bench, signoff sim signoff/plurell.toml dco --corner ff -j 2 on commit 4df30fb, run folder ff, schematic, 1.89 V, 32 bands at codes 0, 512 and 1023: fmin 777.9 MHz, fmax 2288.9 MHz, worst fit error 3.69% (band 0, code 0)"

[ff_105]
corner = "ff"
temp   = 105
P0     = 4322.0
A      = 8.89215e6
gamma  = 0.50239
source = "DCO bench, signoff sim signoff/plurell.toml dco --corner ff -j 2 on commit 4df30fb, run folder ff_temp_105, schematic, 1.89 V, 32 bands at codes 0, 512 and 1023: fmin 592.3 MHz, fmax 1335.2 MHz, worst fit error 0.69% (band 0, code 0)"
