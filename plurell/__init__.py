"""Plurell: measurement code and the sampled loop model of the bang-bang digital PLL.

raw      readers for ngspice output (wrdata tables, raw files)
measure  edge times, period, duty cycle, skew, phase error, recovery time
model    the sampled z-domain model of the loop (DCO, detector, latency, filter, sigma-delta)
"""
