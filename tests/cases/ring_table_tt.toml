# ==============================================================================
# ring_table_tt.toml    ring table of make predict at tt
# ==============================================================================
# Figures of the run in Frequency predictor, section 6.3 (.venv/bin/python -m
# lewtau predict --folder build/predict/cs_stage, 2026-12-26, MiM 7.27 um),
# rounded to five figures.

tail_ua = 35.015

[ring2]
verdict = "does not oscillate"

[ring3]
verdict       = "oscillates"
declared_mhz  = 208.74
simulated_mhz = 202.66

[ring4]
verdict       = "oscillates"
declared_mhz  = 128.29
simulated_mhz = 127.21

[ring5]
verdict       = "oscillates"
declared_mhz  = 95.409
simulated_mhz = 96.445

[ring6]
verdict       = "oscillates"
declared_mhz  = 76.672
simulated_mhz = 78.705
