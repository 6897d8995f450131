test bench stand-in for tests/test_datasheet.py (never simulated)
.end
