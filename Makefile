# bunzcd build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test signoff clean

all:
	@echo "no schematic or bench is built yet; see signoff/pending"

test: signoff

signoff:
	@set -e; for config in $(CONFIGS); do \
		signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done

build:
	mkdir -p build

signoff: | build

clean:
	rm -rf build
