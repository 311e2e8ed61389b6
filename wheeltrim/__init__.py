"""wheeltrim: measurement code for the wheeltrim-gmc gm-C anti-alias low-pass.

Modules:
    spectrum    coherent-sampling DFT of ngspice transients (THD, two-tone function test)
    production  production trim of the cutoff from one tone read at a few codes

Submodules are not imported here, so that ``python3 -m wheeltrim.spectrum`` runs cleanly.
"""
