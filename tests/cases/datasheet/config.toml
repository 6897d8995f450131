# tests/test_datasheet.py: a small configuration whose figures have known margins (not a design's).
include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "gain"
deck = "tests/cases/datasheet/gain.sp"

[[bench]]
name = "model"
command = "true"
cell = ["core"]
