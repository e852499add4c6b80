PYTHON ?= .venv/bin/python
# every goal but clean reads the kit
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifndef PDK_ROOT
$(error PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2)
endif
endif
export PDK_ROOT

DRAWN := wevolt_upshift_1 wevolt_upshift_2 wevolt_downshift_1 wevolt_clamp_1 \
         wevolt_inv_1 wevolt_inv_2 wevolt_buf_1 wevolt_buf_2 wevolt_tiehi wevolt_tielo \
         wevolt_tap wevolt_fill_1 wevolt_fill_2 wevolt_fill_4
CELLS := wevolt_upshift_1 wevolt_upshift_2 wevolt_downshift_1 wevolt_clamp_1 \
         wevolt_inv_1 wevolt_inv_2 wevolt_buf_1 wevolt_buf_2 wevolt_tiehi wevolt_tielo \
         wevolt_tap wevolt_fill_1 wevolt_fill_2 wevolt_fill_4

RUN := PYTHONPATH=$(CURDIR) $(PYTHON)

IO := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_io
REFERENCE := build/reference/sg13g2_LevelUp.spice

.PHONY: all gds lef liberty verilog views test pytest signoff clean

all: gds lef liberty verilog $(REFERENCE)

gds:
	$(RUN) -m wevolt.build --out build/gds $(DRAWN)

lef: gds
	$(RUN) -m wevolt.lef --gds build/gds --out build/lef $(DRAWN)

liberty: gds
	$(RUN) -m wevolt.liberty --gds build/gds --out build/lib $(DRAWN)

verilog:
	$(RUN) -m wevolt.verilog --out build/verilog $(CELLS)

# the kit's LevelUp, extracted for the benches to compare with
$(REFERENCE): wevolt/measure/reference.py $(IO)/gds/sg13g2_io.gds $(IO)/cdl/sg13g2_io.cdl
	$(RUN) -m wevolt.measure.reference $(@D)

# renew the committed views from build/
views: lef liberty verilog
	mkdir -p lef lib verilog
	cp build/lib/*.lib lib/
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

test: pytest signoff

pytest:
	$(RUN) -m pytest -q tests

signoff: all
	signoff run signoff/wevolt.toml

clean:
	rm -rf build
