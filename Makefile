CORNER ?= tt_1v20_27c
SEED ?= 7
CONFIG := signoff/cowrie.toml
CONFIGS := $(filter-out %.limits.toml %.rows.toml,$(wildcard signoff/*.toml))

# python environment
VENV := build/venv
VENV_STAMP := $(VENV)/.installed
PYTHON_PACKAGES := numpy scipy pytest klayout matplotlib
PYTHON := $(VENV)/bin/python

# The venv goes first on the path, because signoff starts the benches' scripts as plain python3.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# the benches' post scripts import the measurement package from here
export PYTHONPATH := $(CURDIR)

.PHONY: all build sim mc test pytest signoff layout pictures flow drc lvs pex model sndr-sweep convert datasheet clean

all: build

build: build/rtl/cowrie_decoder_monitor.vvp

# The old venv is removed first, so that python3 below is the machine's own and a failed install
# is redone from the start.
$(VENV_STAMP):
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir $(PYTHON_PACKAGES)
	touch $@

# the decoder as the channel and tone benches run it in d_cosim
build/rtl/cowrie_decoder_monitor.vvp: benches/decoder_monitor.sv rtl/cowrie_decoder.sv
	mkdir -p build/rtl
	iverilog -g2012 -s cowrie_decoder_monitor -o $@ $^

sim: build layout $(VENV_STAMP)
	signoff sim $(CONFIG) channel --corner $(CORNER)
	signoff sim $(CONFIG) tone --corner $(CORNER)
	signoff sim $(CONFIG) startup --corner $(CORNER)

mc: build layout $(VENV_STAMP)
	signoff sim $(CONFIG) offset --corner tt_1v20_27c --samples 30 --seed $(SEED)

test: build pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

pytest: $(VENV_STAMP)
	$(PYTHON) -m pytest -q

# The channel configuration runs on most of the cores while the others follow one another on
# two, so that the short configurations finish inside the channel's long runs.
MAIN_CONFIG := signoff/cowrie.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

# only OPEN and PASS let CI through
signoff: build layout $(VENV_STAMP)
	@mkdir -p build/logs
	@signoff run $(MAIN_CONFIG) -j 8 > build/logs/$(notdir $(MAIN_CONFIG:.toml=.log)) 2>&1 & \
	for config in $(SIDE_CONFIGS); do \
	    signoff run $$config -j 2 > build/logs/$$(basename $$config .toml).log 2>&1; \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	    log=build/logs/$$(basename $$config .toml).log; \
	    cat $$log; \
	    verdict=$$(tail -n 1 $$log); \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) echo "$$config: $$verdict"; status=1 ;; \
	    esac; \
	done; \
	exit $$status

DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(DRAWN:%=build/layout/%.gds)

# magic runs in build/layout, so its scratch files stay there; it writes no
# EXTBlock over poly resistors, which KLayout adds afterwards
build/layout/%.gds: layout/%.tcl layout/extblock.py | $(VENV_STAMP)
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null
	test -s $@
	$(PYTHON) layout/extblock.py $@

# The decoder through the OpenROAD flow, in build/flow. signoff runs the same script in a folder
# of its own (bench decoder_flow), so make build leaves it out.
DECODER_GDS := build/flow/results/ihp-sg13g2/cowrie_decoder/base/6_final.gds

flow:
	python3 flow/decoder_flow.py

$(DECODER_GDS): rtl/cowrie_decoder.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.py)
	python3 flow/decoder_flow.py

# the layout pictures in doc/, drawn by KLayout from the GDS
pictures: layout $(DECODER_GDS) $(VENV_STAMP)
	for cell in $(DRAWN); do $(PYTHON) layout/picture.py build/layout/$$cell.gds doc/$${cell}_layout.png; done
	$(PYTHON) layout/picture.py $(DECODER_GDS) doc/cowrie_decoder_layout.png

drc lvs pex: layout $(VENV_STAMP)
	@for cell in $(DRAWN); do \
	    signoff run signoff/$$cell.toml --only $@ || exit 1; \
	done

# the block runs, the fit and the model at one corner, as the model bench runs them in CI
MODEL_RUN = build/model/$(CORNER)/spec/model/$(CORNER)

model: build layout $(VENV_STAMP)
	signoff sim $(CONFIG) model --corner $(CORNER) -j 1 --out build/model/$(CORNER)
	test -s $(MODEL_RUN)/model.params
	@echo "fitted parameters: $(MODEL_RUN)/model.params"

# ff_1v26_0c gave the lowest SNDR of the five corners in the model bench (signoff sim of every corner, design notes)
SWEEP_CORNERS := tt_1v20_27c ff_1v26_0c
JOBS ?= 4

sndr-sweep: $(VENV_STAMP)
	for corner in $(SWEEP_CORNERS); do $(MAKE) model CORNER=$$corner || exit 1; done
	JOBS=$(JOBS) $(PYTHON) model/sweep.py doc/sndr_sweep.csv \
	    $(foreach corner,$(SWEEP_CORNERS),$(corner)=build/model/$(corner)/spec/model/$(corner)/model.params)

# A WAV record through the model and the decoder RTL, with the fit at CORNER or PARAMS=FILE. The
# record is checked first, so that a bad one stops before the fit's transistor runs.
CONVERT = $(PYTHON) tools/convert.py "$(INPUT)" --gain="$(or $(GAIN),1)" --jobs $(JOBS) --seed $(SEED) \
    $(if $(CHANNEL),--channel $(CHANNEL)) $(if $(OUTPUT),--output "$(OUTPUT)")

convert: $(VENV_STAMP)
	@test -n "$(INPUT)" || { echo "make convert needs INPUT=FILE.wav"; exit 1; }
	$(CONVERT) --check $(if $(PARAMS),--params "$(PARAMS)")
	$(if $(PARAMS),,$(MAKE) model CORNER=$(CORNER))
	$(CONVERT) --params "$(or $(PARAMS),$(MODEL_RUN)/model.params)"

# the datasheet and its curves in doc/, from the runs of every configuration under RUN
RUN ?= build/signoff

datasheet: $(VENV_STAMP)
	$(PYTHON) tools/datasheet.py --run $(RUN) --sweep doc/sndr_sweep.csv --out doc

clean:
	rm -rf build
