# juradm build, tests and sign-off

PYTHON ?= python3
JOBS ?= 4
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP := build/.setup

.PHONY: setup tables test signoff sim clean

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

setup: $(STAMP)

tables: $(STAMP)
	$(PYTHON) sizing/build_tables.py --jobs $(JOBS)

test: $(STAMP)
	$(PYTHON) -m pytest -v tests

signoff: $(STAMP)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# one bench at one corner while designing: make sim BENCH=loop_idle CORNER=tt
sim: $(STAMP)
	signoff sim signoff/juradm.toml $(BENCH) --corner $(CORNER) --samples 0 -j 1 --out build/sim-$(BENCH)-$(CORNER)

clean:
	rm -rf build
