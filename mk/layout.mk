KLAYOUT ?= klayout
LAYOUT_KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout_png

all: layout

layout: build/layout/core.gds

build/layout/pcells.gds: layout/pcells.py layout/parts.py
	mkdir -p $(@D)
	KLAYOUT_PATH=$(LAYOUT_KLAYOUT_PATH) $(KLAYOUT) -zz -rd root=$(CURDIR) -rd out=$@ -r layout/pcells.py
	test -s $@

build/layout/core.gds: layout/core_layout.py layout/draw.py layout/capacitor_array.py build/layout/pcells.gds
	cd layout && $(PYTHON) core_layout.py ../build/layout/pcells.gds ../$@

# the picture in doc/ is committed, so it is made only on request
layout_png: build/layout/core.gds layout/picture.py
	KLAYOUT_PATH=$(LAYOUT_KLAYOUT_PATH) $(KLAYOUT) -zz -rd gds=$< -rd out=doc/core_layout.png -r layout/picture.py
