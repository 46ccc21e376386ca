"""cadphlog: code extraction, linearity and sizing tables for the cadphlog pH readout channel.

Modules:
  stagerule  the 1.5-bit logarithmic stage rule, its ideal converter and the code law
  waveform   reading ngspice wrdata files, refusing missing, truncated or garbled data
  digits     stage digits from waveforms at the middle of each latch's stable window, aligned into codes
  linearity  two-point correction and worst error; DNL and missing codes from a ramp
  power      supply power from a supply-current waveform
  tables     gm/ID, specific current, slope factor and gate capacitance tables from kit sweeps
"""
