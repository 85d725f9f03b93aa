# Datasheet curves at the typical corner, outside CI

CURVES_SIM := signoff sim signoff/felspar_mix.toml
CURVES_OPTIONS := --corner tt --samples 0 -j 1

# A missed row leaves its data, so signoff's status is reported and the plot decides.
# felspar.curves fails on a missing or garbled trace or on a figure that the trace does not give.
define curves_run
	@echo "curves: $(1) at tt, $(2)"
	$(CURVES_SIM) $(1) $(CURVES_OPTIONS) --out build/curves/$(1) || echo "curves: signoff sim $(1) exited with status $$?"
	python3 -m felspar.curves $(1) build/curves/$(1)/spec/$(1)/tt doc/$(1)_tt.png
endef

.PHONY: curves
curves: all
	$(call curves_run,s11,one .ac sweep of a few seconds)
	$(call curves_run,wake,the woken and settled runs side by side on two cores for a minute or two)
	$(call curves_run,tmode,ten tester periods in under a minute)
	@echo "curves: wrote doc/s11_tt.png, doc/wake_tt.png and doc/tmode_tt.png"
