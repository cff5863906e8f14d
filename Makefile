BUDGET_RUN = build/signoff/mixer.sim.budget/spec/budget
BUDGET_CORNERS = tt slow_cold fast_hot

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: build main test signoff budget layout pictures

build: layout
	signoff validate signoff/mixer.toml

main:
	signoff sim signoff/mixer.toml mixing twotone --corner tt

test:
	python3 -m pytest -q tests

signoff:
	signoff run signoff/mixer.toml

# One corner at a time, so a single ngspice runs.
budget:
	signoff sim signoff/mixer.toml budget --corner tt,slow_cold,fast_hot -j 1 --schematic
	python3 -m metrolinear.budget report $(foreach corner,$(BUDGET_CORNERS),$(BUDGET_RUN)/$(corner)/budget.json) > doc/budget.md.new
	mv doc/budget.md.new doc/budget.md

# LAYOUT
layout: build/layout/mlm_multiplier.gds

build/layout/mlm_multiplier.gds: layout/multiplier.tcl layout/extblock.py
	mkdir -p build/layout/multiplier
	cd build/layout/multiplier && $(MAGIC) ../../../layout/multiplier.tcl < /dev/null
	klayout -zz -r layout/extblock.py -rd input=build/layout/multiplier/mlm_multiplier.gds -rd output=$@

pictures: doc/layout_multiplier.png

doc/layout_%.png: build/layout/mlm_%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@
