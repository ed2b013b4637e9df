# juradm build, tests and sign-off

PYTHON ?= python3
JOBS ?= 4
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP := build/.setup

.PHONY: setup tables test signoff sim clean

# patch plants the faults of the sign-off in a copy of the project
$(STAMP): requirements.txt
	@command -v patch >/dev/null || { apt-get update -qq && apt-get install -y -qq patch >/dev/null; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

setup: $(STAMP)

tables: $(STAMP)
	$(PYTHON) sizing/build_tables.py --jobs $(JOBS)

test: $(STAMP)
	$(PYTHON) -m pytest -v tests

signoff: $(STAMP)
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  signoff run $$config; status=$$?; \
	  table=build/signoff/$$name/spec/table.md; \
	  if [ -f $$table ]; then cat $$table; else echo "== no results table in $$table"; fi; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

# one bench at one corner while designing: make sim BENCH=loop_idle CORNER=tt
sim: $(STAMP)
	signoff sim signoff/juradm.toml $(BENCH) --corner $(CORNER) --samples 0 -j 1 --out build/sim-$(BENCH)-$(CORNER)

clean:
	rm -rf build
