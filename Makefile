# OLVA build, characterisation and sign-off

CONFIG := signoff/olva_1v8.toml
CONFIGS := signoff/olva_1v8.toml signoff/olva_5v0.toml
OLVA := target/release/olva

.PHONY: all build demo demo-char lib samples cases cases-check study region histograms playback bench test signoff check clean

all: build

build:
	cargo build --release

# Print the wire delays and slews of a committed case under a 50 ps input
demo: build
	mkdir -p build/demo
	$(OLVA) net tests/cases/nets/fork_li1.spef --lib lib/olva_1v8__tt_025C_1v80.lib --slew 50ps --out build/demo/fork_li1.csv

# Characterise olva_inv_svt at the reduced supply and print its delay tables
demo-char: build
	$(OLVA) char $(CONFIG) --corner tt_025C_1v20 --cell olva_inv_svt --out build/demo --table

# Characterise every cell of both libraries at every corner afresh
lib: build
	for config in $(CONFIGS); do $(OLVA) char $$config --out build/lib || exit 1; done

# Renew the committed Liberty samples and driver models of both libraries from a fresh build
samples: lib
	cp build/lib/olva_1v8__*.lib build/lib/olva_5v0__*.lib lib/
	cp build/lib/olva_1v8__*.driver.toml build/lib/olva_5v0__*.driver.toml lib/

# Write the generated nets of tests/cases afresh from the technology LEF
cases: build
	$(OLVA) cases

# Recompute every resistor and capacitor of tests/cases from the technology LEF
cases-check: build
	$(OLVA) cases check

# Run the h-gamma study with the dense sweep of l; signoff run runs it without
study: build
	$(OLVA) prove study --dense

# Write the validated region of h-gamma to src/validity.rs from the study's dense sweep
region: study
	$(OLVA) prove region build/study/dense.csv --out src/validity.rs
	cargo build --release

# Draw the committed delay error histograms from the study's error file
histograms:
	/usr/bin/python3 plots/hist.py build/study/errors.csv --select wire --out doc/figures/delay_errors_wire.png
	/usr/bin/python3 plots/hist.py build/study/errors.csv --select drivers --out doc/figures/delay_errors_drivers.png

# Play the driver models of olva_1v8 back on the nets in ngspice at both corners, write each
# cell's misses.txt and figures.txt under build/prove/driver, and doc/driver.md from the figures
PLAYBACK_CELLS := olva_inv_svt olva_inv_lvt olva_inv_hvt sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_4
PLAYBACK_CORNERS := tt_025C_1v80 tt_025C_1v20
playback: build
	for corner in $(PLAYBACK_CORNERS); do for cell in $(PLAYBACK_CELLS); do \
		out=build/prove/driver/$${cell}__$$corner; mkdir -p $$out; \
		$(OLVA) prove driver --cell $$cell --corner $$corner --lib lib --part nets --out $$out > $$out/figures.txt || exit 1; \
	done; done
	/usr/bin/python3 scripts/driver_doc.py build/prove/driver --run "make playback at $$(git rev-parse --short HEAD)" > doc/driver.md

# Throughput of the moment engines, their dense and sparse crossover, the own solver over ngspice,
# h-gamma over Elmore, and the driver playback's ngspice time over the characterisation's, as
# ratios in one run each
bench: build
	cargo bench --bench moments
	cargo bench --bench crossover
	cargo bench --bench solver
	cargo bench --bench hgamma
	mkdir -p build/bench
	$(OLVA) char $(CONFIG) --corner tt_025C_1v80 --cell olva_inv_svt --out build/bench/lib 2> build/bench/char.log
	$(OLVA) prove driver --cell olva_inv_svt --corner tt_025C_1v80 --lib build/bench/lib --out build/bench/playback > build/bench/playback.txt 2> build/bench/playback.log
	/usr/bin/python3 scripts/ngspice_ratio.py build/bench/char.log build/bench/playback.log

test:
	cargo test --release

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check:
	@bash scripts/check.sh

clean:
	rm -rf build
