"""CONDAX lane measurements: PRBS7, ngspice waveforms, bit compare, the DRAM
write sampler, the read eye, energy per bit and impedance/SAR helpers.

numpy only. Units are SI (s, V, A, ohm) unless a name says otherwise
(``_ui``, ``_pj``). Every function raises ValueError (or TypeError) on a
missing, empty, non-finite or mis-sized input instead of returning 0.
"""
