CONFIG := signoff/lingm.toml
BENCHES := func thd thd300 ac wake power pd offset loop bias headroom
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit signoff crossings clean

all:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings:
	@for corner in slow fast; do for bench in func wake pd loop; do \
		signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done

clean:
	rm -rf build spec
