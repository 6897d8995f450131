"""iris_upmix measurement code: ngspice raw files and the spectra of the benches."""
