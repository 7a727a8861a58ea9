# ---------------------------------------------------------------------------
# cheby.mk  fourth-order Chebyshev filter: widths and corner runs
# ---------------------------------------------------------------------------

.PHONY: cheby cheby-widths

# Device table of kf_integ4, compared with the schematic by the unit tests
cheby-widths:
	$(PYTHON) scripts/kfcheby.py widths > tests/cases/cheby_widths.txt

# Response and supply current at the three corners, schematic
cheby: build
	$(SIGNOFF) sim signoff/kologfilter4.toml response4 powerup4 --corner tt,ss_cold,ff_hot --out build/runs/cheby
