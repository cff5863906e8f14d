BUDGET_RUN = build/signoff/mixer.sim.budget/spec/budget
BUDGET_CORNERS = tt slow_cold fast_hot

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# PYTHON
# Every target that runs Python or a post script uses the project's own environment, made
# from requirements.txt, and an empty or read-only HOME is replaced, because pip wants one.
VENV = build/venv
ifeq ($(shell [ -n "$$HOME" ] && [ -w "$$HOME" ] && echo writable),)
export HOME := $(CURDIR)/build/home
endif
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: build layout pictures main test signoff budget venv

build: layout
	signoff validate signoff/mixer.toml
	signoff validate signoff/transconductor.toml
	signoff validate signoff/multiplier.toml

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	mkdir -p $(HOME)
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	touch $@

main: venv layout
	signoff sim signoff/mixer.toml mixing twotone --corner tt --samples 0

test: venv
	python3 -m pytest -q tests

signoff: venv build
	signoff run signoff/mixer.toml

# One corner at a time, so a single ngspice runs.
budget: venv
	signoff sim signoff/mixer.toml budget --corner tt,slow_cold,fast_hot -j 1 --schematic
	python3 -m metrolinear.budget report $(foreach corner,$(BUDGET_CORNERS),$(BUDGET_RUN)/$(corner)/budget.json) > doc/budget.md.new
	mv doc/budget.md.new doc/budget.md

# LAYOUT
# Magic leaves EXTBlock off its rppd, so extblock.py adds it to a copy of each GDS.
layout: build/layout/mlm_transconductor.gds build/layout/mlm_multiplier.gds

build/layout/mlm_transconductor.gds: layout/transconductor.tcl layout/extblock.py
	mkdir -p build/layout
	$(MAGIC) layout/transconductor.tcl < /dev/null
	klayout -zz -r layout/extblock.py -rd input=build/layout/mlm_transconductor.magic.gds -rd output=$@

build/layout/mlm_multiplier.gds: layout/multiplier.tcl layout/extblock.py
	mkdir -p build/layout/multiplier
	cd build/layout/multiplier && $(MAGIC) ../../../layout/multiplier.tcl < /dev/null
	klayout -zz -r layout/extblock.py -rd input=build/layout/multiplier/mlm_multiplier.gds -rd output=$@

pictures: doc/layout_transconductor.png doc/layout_multiplier.png

doc/layout_%.png: build/layout/mlm_%.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@
