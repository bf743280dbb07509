# ==============================================================================
# dco_fits.toml                  DCO tuning fits for the logic bench
# ==============================================================================
# The model's LadderDco: ln f a cubic spline of band_step*band + code through f_mhz at band 0
# code 0, code 512 of bands 0 to 31 and band 31 code 1023. One table a corner and temperature
# end, each from the corner supply's points of one DCO bench run. Retype band_step and f_mhz
# from `python3 benches/logic_plant.py dco_points.csv VDD`.

# ---- typical, 25 C -----------------------------------------------------------
[tt_25]
corner    = "tt"
temp      = 25
band_step = 512.19
f_mhz     = [
    665.152, 725.314, 784.581, 841.828, 896.122, 946.880, 994.363, 1038.976,
    1081.073, 1120.964, 1158.920, 1195.177, 1229.910, 1263.270, 1295.391, 1326.396,
    1356.396, 1385.491, 1413.776, 1441.333, 1468.241, 1494.573, 1520.389, 1545.729,
    1570.624, 1595.106, 1619.201, 1642.936, 1666.334, 1689.420, 1712.213, 1734.735,
    1757.005, 1778.964,
]
source    = "DCO bench, signoff sim signoff/plurell.toml dco --corner tt -j 2 on commit 4df30fb, run folder tt, schematic, 1.8 V, 32 bands at codes 0, 512 and 1023: fmin 665.2 MHz, fmax 1779.0 MHz, worst error 0.003% (band 1, code 0) against 1.64% for a power law"

# ---- corners at both temperature ends ----------------------------------------
[tt_m40]
corner    = "tt"
temp      = -40
band_step = 512.42
f_mhz     = [
    738.510, 824.585, 911.916, 997.186, 1077.650, 1151.533, 1219.338, 1281.984,
    1340.270, 1394.896, 1446.478, 1495.520, 1542.312, 1587.076, 1630.011, 1671.297,
    1711.098, 1749.563, 1786.828, 1823.018, 1858.247, 1892.622, 1926.232, 1959.129,
    1991.353, 2022.944, 2053.936, 2084.362, 2114.254, 2143.641, 2172.549, 2201.006,
    2229.035, 2256.534,
]
source    = "DCO bench, signoff sim signoff/plurell.toml dco --corner tt -j 2 on commit 4df30fb, run folder tt_temp_-40, schematic, 1.8 V, 32 bands at codes 0, 512 and 1023: fmin 738.5 MHz, fmax 2256.5 MHz, worst error 0.009% (band 1, code 0) against 3.15% for a power law"

[tt_105]
corner    = "tt"
temp      = 105
band_step = 511.75
f_mhz     = [
    568.146, 607.627, 645.352, 681.274, 715.359, 747.622, 778.244, 807.415,
    835.303, 862.053, 887.793, 912.632, 936.660, 959.953, 982.580, 1004.602,
    1026.076, 1047.054, 1067.581, 1087.699, 1107.449, 1126.865, 1145.981, 1164.826,
    1183.426, 1201.806, 1219.989, 1237.996, 1255.847, 1273.562, 1291.157, 1308.650,
    1326.056, 1343.364,
]
source    = "DCO bench, signoff sim signoff/plurell.toml dco --corner tt -j 2 on commit 4df30fb, run folder tt_temp_105, schematic, 1.8 V, 32 bands at codes 0, 512 and 1023: fmin 568.1 MHz, fmax 1343.4 MHz, worst error 0.004% (band 0, code 1023) against 0.41% for a power law"

[ss_m40]
corner    = "ss"
temp      = -40
band_step = 515.40
f_mhz     = [
    736.861, 832.319, 921.485, 1003.922, 1079.701, 1149.056, 1212.828, 1271.898,
    1327.034, 1378.904, 1428.102, 1475.102, 1520.141, 1563.383, 1604.977, 1645.057,
    1683.747, 1721.157, 1757.390, 1792.540, 1826.693, 1859.929, 1892.319, 1923.924,
    1954.798, 1984.990, 2014.547, 2043.514, 2071.932, 2099.838, 2127.269, 2154.259,
    2180.841, 2206.750,
]
source    = "DCO bench, signoff sim signoff/plurell.toml dco --corner ss -j 2 on commit 4df30fb, run folder ss_temp_-40, schematic, 1.71 V, 32 bands at codes 0, 512 and 1023: fmin 736.9 MHz, fmax 2206.8 MHz, worst error 0.017% (band 1, code 0) against 1.65% for a power law"

[ss_105]
corner    = "ss"
temp      = 105
band_step = 514.53
f_mhz     = [
    546.825, 589.765, 630.866, 669.832, 706.590, 741.139, 773.703, 804.531,
    833.837, 861.808, 888.608, 914.379, 939.221, 963.222, 986.457, 1008.996,
    1030.902, 1052.234, 1073.042, 1093.376, 1113.279, 1132.791, 1151.950, 1170.785,
    1189.321, 1207.584, 1225.595, 1243.377, 1260.949, 1278.330, 1295.538, 1312.587,
    1329.495, 1346.144,
]
source    = "DCO bench, signoff sim signoff/plurell.toml dco --corner ss -j 2 on commit 4df30fb, run folder ss, schematic, 1.71 V, 32 bands at codes 0, 512 and 1023: fmin 546.8 MHz, fmax 1346.1 MHz, worst error 0.003% (band 1, code 0) against 0.47% for a power law"

[ff_m40]
corner    = "ff"
temp      = -40
band_step = 509.80
f_mhz     = [
    777.941, 851.962, 930.432, 1009.711, 1086.534, 1158.668, 1226.139, 1289.439,
    1348.995, 1405.182, 1458.330, 1508.739, 1556.694, 1602.456, 1646.259, 1688.317,
    1728.820, 1767.945, 1805.850, 1842.683, 1878.577, 1913.656, 1948.022, 1981.726,
    2014.801, 2047.280, 2079.192, 2110.566, 2141.428, 2171.803, 2201.714, 2231.184,
    2260.231, 2288.919,
]
source    = "DCO bench, signoff sim signoff/plurell.toml dco --corner ff -j 2 on commit 4df30fb, run folder ff, schematic, 1.89 V, 32 bands at codes 0, 512 and 1023: fmin 777.9 MHz, fmax 2288.9 MHz, worst error 0.002% (band 1, code 0) against 3.69% for a power law"

[ff_105]
corner    = "ff"
temp      = 105
band_step = 508.57
f_mhz     = [
    592.320, 628.743, 662.998, 695.428, 726.181, 755.397, 783.259, 809.937,
    835.577, 860.307, 884.237, 907.465, 930.064, 952.101, 973.634, 994.714,
    1015.390, 1035.704, 1055.696, 1075.399, 1094.849, 1114.073, 1133.099, 1151.952,
    1170.653, 1189.224, 1207.682, 1226.045, 1244.331, 1262.554, 1280.729, 1298.869,
    1316.987, 1335.220,
]
source    = "DCO bench, signoff sim signoff/plurell.toml dco --corner ff -j 2 on commit 4df30fb, run folder ff_temp_105, schematic, 1.89 V, 32 bands at codes 0, 512 and 1023: fmin 592.3 MHz, fmax 1335.2 MHz, worst error 0.014% (band 0, code 1023) against 0.69% for a power law"
