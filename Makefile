# ascgaincellbuffer
CONFIG := signoff/ascgaincellbuffer.toml
CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
CROSSED := ss_hot,ff_cold,ff_hot_low,sf_hot,fs_cold,ss_cold_bcs,ff_hot_wcs
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
JOBS ?= 8
TEMP := 85
RETENTION_STEP := 4
comma := ,

.PHONY: typical trim check test signoff pending layout column corners crossed retention model refresh clean

# whole 16x16 macro, checkerboard and inverse, at typical
typical: layout
	signoff sim $(CONFIG) pattern --corner tt --at vdd=1.2 --samples 0

# the drawn column; Magic exits 0 when its script fails, so a missing GDS is the failure
layout:
	@mkdir -p build
	rm -f build/layout/column.gds
	$(MAGIC) layout/column.tcl > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@test -f build/layout/column.gds || { cat build/layout.log; echo "layout/column.tcl wrote no GDS" >&2; exit 1; }

# DRC, LVS, extraction and read access on the extracted column
column: layout
	signoff run signoff/column.toml

# fresh trim search at every process corner's own supply and 27 C, written to trim/vdum_trim.txt
# signoff sim exits 1 while the committed table differs from the search, so its status is
# left to write_table.tcl, which fails unless every process has a choice.
trim: layout
	rm -rf build/signoff/ascgaincellbuffer.sim.trim
	-signoff sim $(CONFIG) trim --corner $(CORNERS) --at temp=27 --samples 0 -j $(JOBS)
	tclsh trim/write_table.tcl build/signoff/ascgaincellbuffer.sim.trim/spec trim/vdum_trim.txt

# the pattern at every corner and at 0.9 V, and fixed-seed mismatch runs at tt and fs_hot
corners: layout
	signoff sim benches/corners.toml pattern -j $(JOBS) --out build/corners

# each block's shortest bench once at the crossed corners
crossed: layout
	signoff sim benches/crossed_corners.toml sense_amp wwl_driver wwl_powerup droop boost access differential control_timing \
		--corner $(CROSSED) --samples 0 -j $(JOBS) --out build/crossed

# finer retention sweep at ff_hot and TEMP: last passing and first failing hold of each sample
retention: layout
	@echo '$(TEMP)' | grep -Eq '^[+-]?[0-9]+([.][0-9]+)?$$' || { echo "make retention: TEMP='$(TEMP)' is not a temperature in C" >&2; exit 2; }
	-RETENTION_STEP_US=$(RETENTION_STEP) signoff sim $(CONFIG) retention --corner ff_hot --at temp=$(TEMP) --samples 8 -j $(JOBS) --out build/retention
	tclsh benches/retention.tcl --record build/retention build/retention/record.txt 8

# own tests, then the sign-off run of every configuration; the pending list is printed
# whatever the sign-off's outcome
check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

test:
	tclsh tests/all.tcl

# every configuration runs, and the target fails at the end if any of them failed
signoff: layout
	@failed=""; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed for:$$failed" >&2; exit 1; fi

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the model bench at every corner, whose parameters are copied to model/params for users
# of the model and for the refresh bench. signoff sim exits 1 while they differ from the
# committed copies, so its status is left to copy_params.tcl, which fails on a missing run.
model: layout
	rm -rf build/model
	-signoff sim $(CONFIG) model --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/model
	tclsh model/copy_params.tcl build/model model/params $(subst $(comma), ,$(CORNERS))

# refresh controller: its Icarus bench around the model, the reset test and the OpenROAD flow
refresh:
	rm -rf build/refresh
	signoff sim $(CONFIG) refresh_bench refresh_reset refresh_flow --samples 0 -j 3 --out build/refresh

clean:
	rm -rf build
