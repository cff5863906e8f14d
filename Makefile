BUDGET_RUN = build/signoff/mixer.sim.budget/spec/budget
BUDGET_CORNERS = tt slow_cold fast_hot

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: build layout picture main test signoff budget

build: layout
	signoff validate signoff/mixer.toml
	signoff validate signoff/transconductor.toml

layout: build/layout/mlm_transconductor.gds

# Magic leaves EXTBlock off its rppd, so it is added to a copy of its GDS.
build/layout/mlm_transconductor.gds: layout/transconductor.tcl layout/extblock.py
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/transconductor.tcl < /dev/null
	klayout -b -r layout/extblock.py -rd source=build/layout/mlm_transconductor.magic.gds -rd target=$@

picture: doc/layout_transconductor.png

doc/layout_transconductor.png: build/layout/mlm_transconductor.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd source=$< -rd target=$@

main:
	signoff sim signoff/mixer.toml mixing twotone --corner tt

test:
	python3 -m pytest -q tests

signoff:
	signoff run signoff/mixer.toml

# One corner at a time, so a single ngspice runs.
budget:
	signoff sim signoff/mixer.toml budget --corner tt,slow_cold,fast_hot -j 1
	python3 -m metrolinear.budget report $(foreach corner,$(BUDGET_CORNERS),$(BUDGET_RUN)/$(corner)/budget.json) > doc/budget.md.new
	mv doc/budget.md.new doc/budget.md
