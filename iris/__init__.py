# ==================================================================================================
# iris/__init__.py -- Measurement code of the benches
# ==================================================================================================
"""iris_upmix measurement code: ngspice raw files and the spectra of the benches."""
