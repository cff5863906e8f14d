BUDGET_RUN = build/signoff/mixer.sim.budget/spec/budget
BUDGET_CORNERS = tt slow_cold fast_hot

.PHONY: build main test signoff budget

# No block is compiled or drawn yet, so the build checks that the configuration reads.
build:
	signoff validate signoff/mixer.toml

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
