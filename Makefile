PYTHON ?= .venv/bin/python
UFC = $(PYTHON) -m ufcellpower.cli
CORNER ?= nominal-bench
RAW ?= build/raw
RUN ?= build/run
LIBERTY ?= liberty
MERGED ?= build/lib

# CELLS OF THE WRITTEN LIBRARIES
# A cell listed in reports/misses.csv stays out of these lists until it passes.
hd-plain_CELLS ?= sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__nor3_1 sky130_fd_sc_hd__a2bb2oi_1 sky130_fd_sc_hd__mux2i_2 \
	sky130_fd_sc_hd__buf_8
own1v8_CELLS ?= ufc_inv_svt_1 ufc_inv_lvt_1 ufc_inv_hvt_1
own3v3_CELLS ?= ufc_inv_g5v_1
LIBRARIES ?= $(foreach library,hd-plain own1v8 own3v3,$(if $($(library)_CELLS),$(library)))

# The CI sample is chosen by name and count, never by the commit.
SAMPLE = hd-plain/sky130_fd_sc_hd__inv_4 hd-plain/sky130_fd_sc_hd__xnor2_1 own1v8/ufc_inv_svt_1

cells_of = $(foreach cell,$($(1)_CELLS),$(1)/$(CORNER)/$(cell))
ALL = $(foreach library,$(LIBRARIES),$(call cells_of,$(library)))
RAW_FILES = $(foreach entry,$(ALL),$(RAW)/$(entry)/completion.json)
CELL_LIBS = $(foreach entry,$(ALL),$(LIBERTY)/$(word 2,$(subst /, ,$(entry)))/$(word 1,$(subst /, ,$(entry)))/$(word 3,$(subst /, ,$(entry))).lib)
CELL_RECORDS = $(CELL_LIBS:.lib=.proof.json)

BENCH_SOURCES = $(wildcard decks/*.sp) $(wildcard cells/*.spice) inputs/cells.toml inputs/corners.toml inputs/transient.toml
CODE = $(wildcard src/ufcellpower/*.py src/ufcellpower/*/*.py)

.PHONY: setup lib characterise write merge records sample rewrite-sample rewrite-built edge-check short-circuit-edges test qa qa-records qa-committed kit-comparison kit-report signoff yosys-map convergence speed short-circuit-report short-circuit-load short-circuit-ngspice closed-form-report playback histograms fit-check clean
.SECONDEXPANSION:

# SET-UP
# A virtual environment inside the clone, so that nothing outside it changes.
setup: .venv/installed

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

# A failing proof leaves a record with verdict fail that make takes as up to date, so the record check
# runs on every cell written at each run of `make lib`.
lib: $(CELL_RECORDS)
	$(UFC) qa records --liberty $(LIBERTY) $(CELL_LIBS)
	$(MAKE) merge

characterise: $(RAW_FILES)

write: $(CELL_LIBS)

# Merging reads the per-cell files as they stand, committed or just written, and never re-runs a bench.
# Every library folder present is merged, so a stale file of a listed miss is refused wherever it lies.
MERGE_LIBRARIES = $(sort $(LIBRARIES) $(notdir $(wildcard $(LIBERTY)/$(CORNER)/*)))

merge:
	$(foreach library,$(MERGE_LIBRARIES),$(UFC) merge --liberty $(LIBERTY) --out $(MERGED) --library $(library) --corner $(CORNER) &&) true

# RAW RESULTS
# The stem is LIBRARY/CORNER/CELL. One ngspice session per cell and corner runs every bench, in its own run folder.
$(RAW)/%/completion.json: $(BENCH_SOURCES) $(CODE)
	$(UFC) characterise --raw $(RAW) --run $(RUN) --liberty $(LIBERTY) --library $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) $(word 3,$(subst /, ,$*))

# PER-CELL LIBRARIES
# The stem is CORNER/LIBRARY/CELL.
$(LIBERTY)/%.lib: $(RAW)/$$(word 2,$$(subst /, ,$$*))/$$(word 1,$$(subst /, ,$$*))/$$(word 3,$$(subst /, ,$$*))/completion.json templates/library.lib.j2 $(CODE)
	$(UFC) write --raw $(RAW) --out $(LIBERTY) --library $(word 2,$(subst /, ,$*)) --corner $(word 1,$(subst /, ,$*)) $(word 3,$(subst /, ,$*))

# PROOF RECORDS
# The stem is CORNER/LIBRARY/CELL. Every per-cell proof runs on the file just written, and the record
# beside it carries the verdict and the digests of what the proof read.
prove = $(UFC) prove --liberty $(LIBERTY) --library $(word 2,$(subst /, ,$(1))) --corner $(word 1,$(subst /, ,$(1))) \
	--run $(RUN)/proof/$(word 2,$(subst /, ,$(1)))/$(word 1,$(subst /, ,$(1)))/$(word 3,$(subst /, ,$(1))) $(word 3,$(subst /, ,$(1)))

$(LIBERTY)/%.proof.json: $(LIBERTY)/%.lib $(BENCH_SOURCES) spec/accuracy.toml $(CODE)
	$(call prove,$*)

# Every committed file proved again as it stands and its record rewritten, without raw results, after a
# change that rewrites committed files or what their proofs read. The targets are never files, so each
# runs every time, one cell a job under -j.
COMMITTED_LIBS = $(wildcard $(LIBERTY)/*/*/*.lib)
records: $(addprefix prove/,$(COMMITTED_LIBS))

prove/$(LIBERTY)/%.lib:
	$(call prove,$*)

# CI SAMPLE
# Characterised and written under build/ so that signoff's rebuilt check compares it with liberty/.
sample:
	$(MAKE) write LIBERTY=build/liberty LIBRARIES="$(sort $(foreach entry,$(SAMPLE),$(word 1,$(subst /, ,$(entry)))))" \
		$(foreach library,hd-plain own1v8 own3v3,$(library)_CELLS="$(foreach entry,$(filter $(library)/%,$(SAMPLE)),$(word 2,$(subst /, ,$(entry))))")

# Planted faults rebuild the sample's committed files from raw results, without ngspice.
WRITTEN_SAMPLE = $(foreach entry,$(SAMPLE),$(if $(filter $(word 2,$(subst /, ,$(entry))),$($(word 1,$(subst /, ,$(entry)))_CELLS)),$(entry)))

rewrite-sample:
	$(foreach entry,$(WRITTEN_SAMPLE),$(UFC) write --raw $(RAW) --out $(LIBERTY) --library $(word 1,$(subst /, ,$(entry))) --corner $(CORNER) $(word 2,$(subst /, ,$(entry))) &&) true
	$(MAKE) merge

# One sample cell written again from its raw results under build/liberty, as a planted fault's build
# needs. REWRITE is LIBRARY/CELL.
REWRITE ?= hd-plain/sky130_fd_sc_hd__xnor2_1
rewrite-built:
	$(UFC) write --raw $(RAW) --out build/liberty --library $(word 1,$(subst /, ,$(REWRITE))) --corner $(CORNER) $(word 2,$(subst /, ,$(REWRITE)))

# Each internal power table against direct runs at three of its grid points, both edges
EDGE_CELL ?= hd-plain/sky130_fd_sc_hd__xnor2_1
EDGE_LIBERTY ?= build/liberty
edge-check:
	$(UFC) qa edges --liberty $(EDGE_LIBERTY) --library $(word 1,$(subst /, ,$(EDGE_CELL))) --corner $(CORNER) $(word 2,$(subst /, ,$(EDGE_CELL)))

# Both edges of one cell's written short_circuit_power at each of its named grid points against a hand deck
SC_EDGE_CELL ?= own1v8/ufc_inv_svt_1
SC_EDGE_LIBERTY ?= build/liberty
short-circuit-edges:
	$(UFC) qa short-circuit-edges --liberty $(SC_EDGE_LIBERTY) --library $(word 1,$(subst /, ,$(SC_EDGE_CELL))) \
		--corner $(CORNER) $(word 2,$(subst /, ,$(SC_EDGE_CELL)))

# CONVERGENCE STUDY
# One run a cell, three at once, then one join writes inputs/transient.toml and the report. The cell
# runs read no transient settings, so the file they lead to is not among their sources.
CONVERGENCE ?= build/convergence
CONVERGENCE_CELLS ?= hd-plain/sky130_fd_sc_hd__inv_4 hd-plain/sky130_fd_sc_hd__buf_8 own1v8/ufc_inv_lvt_1
CONVERGENCE_JOBS ?= 3
CONVERGENCE_FILES = $(foreach entry,$(CONVERGENCE_CELLS),$(CONVERGENCE)/$(CORNER)/$(word 2,$(subst /, ,$(entry))).json)
STUDY_SOURCES = $(wildcard decks/*.sp) $(wildcard cells/*.spice) inputs/cells.toml inputs/corners.toml
library_of = $(word 1,$(subst /, ,$(filter %/$(1),$(CONVERGENCE_CELLS))))

convergence:
	$(MAKE) -j$(CONVERGENCE_JOBS) $(CONVERGENCE_FILES)
	$(UFC) join-convergence --transient inputs/transient.toml --report reports/convergence.md $(CONVERGENCE_FILES)

# The stem is CORNER/CELL
$(CONVERGENCE)/%.json: $(STUDY_SOURCES) $(CODE)
	$(UFC) convergence --out $(CONVERGENCE) --run $(RUN)/convergence --library $(call library_of,$(notdir $*)) \
		--corner $(patsubst %/,%,$(dir $*)) $(notdir $*)

# Pinned to the highest core the process may use, so `taskset -c 5 make speed` times on core 5.
speed:
	$(UFC) speed

short-circuit-report:
	$(UFC) short-circuit-report --raw $(RAW)

# Each flavour's unit inverter, buf_8 and mux2i_2's S to Y arcs at three loads, into reports/short_circuit.md
short-circuit-load:
	$(UFC) short-circuit-load

# Pure Python over the committed Table I fixture, no ngspice
closed-form-report:
	$(UFC) closed-form-report

playback: models/alpha_power.csv
	$(UFC) playback

# ERROR HISTOGRAMS
# The unseen-point histograms read the comparisons that make records leaves under $(RUN)/proof/, so a
# committed cell not proved since the last clean fails its library.
SHORT_CIRCUIT_CSV ?= reports/short_circuit_ngspice.csv
histograms:
	$(UFC) histograms --short-circuit $(SHORT_CIRCUIT_CSV) --liberty $(LIBERTY) --run $(RUN)

# DEVICE FITS
# Each corner's fit writes only build/fit/CORNER/, and one rule joins them, so parallel fits never
# overwrite each other's rows.
FIT_CORNERS = nominal-bench flight-cold
FIT_DEVICE ?= pfet_g5v0d10v5

build/fit/%/alpha_power.csv: decks/device_iv.sp inputs/corners.toml spec/accuracy.toml $(CODE)
	$(UFC) fit --corner $*

models/alpha_power.csv: $(foreach corner,$(FIT_CORNERS),build/fit/$(corner)/alpha_power.csv)
	$(UFC) join-fits --out $@ $^

# The study sets of both corners, fitted by the same fits on the unit inverters' trajectories
reports/short_circuit_parameters.csv: $(foreach corner,$(FIT_CORNERS),build/fit/$(corner)/alpha_power.csv)
	$(UFC) join-study-sets --out $@ $(foreach corner,$(FIT_CORNERS),build/fit/$(corner)/short_circuit_parameters.csv)

# SHORT-CIRCUIT ENERGY AGAINST NGSPICE
# One flavour at one corner a job, then one join writes the report and its table of points
SHORT_CIRCUIT_NGSPICE = build/short-circuit-ngspice
SHORT_CIRCUIT_FLAVOURS = svt lvt hvt g5v
SHORT_CIRCUIT_FILES = $(foreach corner,$(FIT_CORNERS),$(foreach flavour,$(SHORT_CIRCUIT_FLAVOURS),$(SHORT_CIRCUIT_NGSPICE)/$(corner)/$(flavour).json))

short-circuit-ngspice: $(SHORT_CIRCUIT_FILES)
	$(UFC) short-circuit-ngspice $^

# The stem is CORNER/FLAVOUR
$(SHORT_CIRCUIT_NGSPICE)/%.json: reports/short_circuit_parameters.csv $(STUDY_SOURCES) spec/accuracy.toml $(CODE)
	$(UFC) short-circuit-ngspice-run --corner $(patsubst %/,%,$(dir $*)) --flavour $(notdir $*) --out $@

# One device fitted again and compared with its committed row
fit-check:
	$(UFC) fit-check --corner nominal-bench --device $(FIT_DEVICE)

test:
	$(PYTHON) -m pytest -q tests/unit

# Two shares of the proofs, one a core. -O keeps each share's report in one piece.
QA_SHARES ?= 2
qa: sample merge qa-records
	$(MAKE) -j$(QA_SHARES) -O $(foreach share,$(shell seq $(QA_SHARES)),qa-share-$(share))

qa-share-%:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/proof --share $*/$(QA_SHARES)

# The proof record of every committed file, read without simulating
qa-records:
	$(UFC) qa records --liberty $(LIBERTY)

# The committed libraries alone against direct runs, without rebuilding the sample. With no committed
# library nothing is selected and pytest exits 5, so the target fails. The term liberty/ keeps out the
# skipped placeholder that pytest makes of an empty parameter list, which would pass.
# QA_CELL narrows the run to one committed cell, as the planted fault that edits one file does.
QA_CELL ?=
qa-committed:
	$(PYTHON) -m pytest -q tests/proof/test_library.py --judged committed -k "energy_points and liberty/$(if $(QA_CELL), and $(QA_CELL))"

# KIT COMPARISON
# Internal power of the committed hd-plain cells against the kit's Liberty, pure Python, no ngspice
KIT_COMPARISON = $(UFC) qa kit --liberty liberty --library hd-plain --corner $(CORNER)

kit-comparison:
	$(KIT_COMPARISON)

kit-report:
	$(KIT_COMPARISON) --report reports/kit_comparison.md

# YOSYS MAPPING
# A design of synth/ mapped by abc -liberty with each merged library, logs in build/synth/CORNER/
yosys-map: merge
	$(UFC) yosys-map --corner $(CORNER) --merged $(MERGED) --out build/synth $(MERGE_LIBRARIES)

signoff: merge
	signoff run signoff/hd.toml
	signoff run signoff/own1v8.toml
	signoff run signoff/own3v3.toml

clean:
	rm -rf build
