CORNERS ?= tt_027C_1v80,ss_125C_1v60
CELLS ?= ala_inv_1,ala_inv_4,ala_nand3_1
JOBS ?=
JOBS_FLAG = $(if $(JOBS),--jobs $(JOBS),)

.PHONY: lib test signoff check clean

lib:
	atlimitarcs lib --cells $(CELLS) --corners $(CORNERS) $(JOBS_FLAG)

test:
	python -m pytest -q

signoff:
	status=0; signoff run signoff/atlimitarcs.toml || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# the sign-off judges a build made from an empty cache
check: test
	rm -rf build/cache build/cells build/lib
	$(MAKE) lib
	$(MAKE) signoff

clean:
	rm -rf build
