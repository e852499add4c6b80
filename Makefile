VENV := .venv/bin/python
PYTHON ?= $(VENV)
# every goal but clean reads the kit
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifndef PDK_ROOT
$(error PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2)
endif
endif
export PDK_ROOT

RUN := PYTHONPATH=$(CURDIR) $(PYTHON)

# make the venv only when the goals run its interpreter
SETUP := $(filter $(VENV),$(PYTHON))

IO := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_io
REFERENCE := build/reference/sg13g2_LevelUp.spice

.PHONY: all gds lef extracted characterise liberty verilog views test pytest signoff clean

# a failed install must not leave an interpreter that make takes for a finished venv
.DELETE_ON_ERROR:

all: gds lef liberty verilog $(REFERENCE)

# the venv with the package and its Python packages, made on first use
$(VENV):
	bash .ci/install

# every cell of the library's records
gds: | $(SETUP)
	$(RUN) -m wevolt.build --out build/gds

lef: gds
	$(RUN) -m wevolt.lef --gds build/gds --out build/lef

# the netlists that the sign-off simulates, which the characterisation must use too
extracted: gds
	signoff extract signoff/wevolt.toml

# views of an earlier run must not outlive a failed one, since make signoff judges what is in build/
characterise: extracted
	rm -rf build/lib build/verilog
	$(RUN) -m wevolt.characterise --netlists build/extracted --out build/characterise

liberty: gds characterise
	$(RUN) -m wevolt.liberty --gds build/gds --figures build/characterise --out build/lib

verilog: liberty
	$(RUN) -m wevolt.verilog --liberty build/lib/wevolt_tt.lib --out build/verilog

# the kit's LevelUp, extracted for the benches to compare with
$(REFERENCE): wevolt/measure/reference.py $(IO)/gds/sg13g2_io.gds $(IO)/cdl/sg13g2_io.cdl | $(SETUP)
	$(RUN) -m wevolt.measure.reference $(@D)

# renew the committed views from build/
views: lef liberty verilog
	mkdir -p lef lib verilog
	cp build/lib/*.lib lib/
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

test: pytest signoff

pytest: | $(SETUP)
	$(RUN) -m pytest -q tests

# judges what make built last; it does not build again, since the characterisation takes minutes
signoff:
	signoff run signoff/wevolt.toml

clean:
	rm -rf build
