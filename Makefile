# ascgaincellbuffer
CONFIG := signoff/ascgaincellbuffer.toml
CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot

.PHONY: typical trim check test signoff pending corners column retention model refresh clean

# whole 16x16 macro, checkerboard and inverse, at typical
typical:
	signoff sim $(CONFIG) pattern --corner tt --at vdd=1.2 --samples 0

# fresh trim search at every process corner's own supply and 27 C, written to trim/vdum_trim.txt
# signoff sim exits 1 while the committed table differs from the search, so its status is
# left to write_table.tcl, which fails unless every process has a choice.
trim:
	rm -rf build/signoff/ascgaincellbuffer.sim.trim
	-signoff sim $(CONFIG) trim --corner $(CORNERS) --at temp=27 --samples 0
	tclsh trim/write_table.tcl build/signoff/ascgaincellbuffer.sim.trim/spec trim/vdum_trim.txt

# own tests, then the sign-off run of every configuration
check: test signoff pending

test:
	tclsh tests/all.tcl

signoff:
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

corners column retention model refresh:
	@echo "make $@ is not built yet; it is listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
