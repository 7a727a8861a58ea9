# ---------------------------------------------------------------------------
# model.mk  long records of the real-number model
# ---------------------------------------------------------------------------

MODEL_SRC    := model/kf_model_bench.sv model/kf_model.sv rtl/kf_cal.sv
MODEL_RUN    := build/runs/model
MODEL_PARAMS := $(MODEL_RUN)/spec/model/tt/model_corner
MODEL_OUT    := build/model
MODEL_VVP    := $(MODEL_OUT)/kf_model_bench.vvp

.PHONY: model-run model-linearity model-spectrum model-calibration

# ---------------------------------------------------------------------------
# Parameters from the block decks at typical
# ---------------------------------------------------------------------------
model-run: build layout
	$(SIGNOFF) sim signoff/kologfilter.toml model --corner tt --out $(MODEL_RUN)

$(MODEL_PARAMS)/kf_model_params.svh:
	@echo "no model parameters at $@; run make model-run first"; exit 1

$(MODEL_VVP): $(MODEL_SRC) $(MODEL_PARAMS)/kf_model_params.svh
	mkdir -p $(MODEL_OUT)
	iverilog -g2012 -Wno-timescale -DKF_MODEL_PARAMS -I $(MODEL_PARAMS) -o $@ -s kf_model_bench $(MODEL_SRC)

# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
# THD of a 1 kHz tone from FS/16 to 2 FS after calibration
model-linearity: $(MODEL_VVP)
	vvp -N $(MODEL_VVP) +record=linearity

# 65536 samples at 1 us of a full-scale tone on a bin near 1 kHz
model-spectrum: $(MODEL_VVP)
	vvp -N $(MODEL_VVP) +record=$(MODEL_OUT)/record.txt
	$(PYTHON) scripts/kfmodel.py spectrum $(MODEL_OUT)/record.txt

# Calibration at 0, 27 and 70 C with iptat at 0.9, 1 and 1.1 of its value
model-calibration:
	$(PYTHON) benches/model_bench.py sweep $(MODEL_RUN)/spec/model/tt 0.9 1.0 1.1
