# ufcimlatch: the field's verbs. KIT selects the process kit (sky130A; SG13G2 is not built yet).
PY ?= python3
KIT ?= sky130A
OUT ?= build
export PDK_ROOT ?= /opt/pdk

.PHONY: characterise datasheet sim signoff layout drc lvs pex lef netlist test unmet clean

# Main job: characterise the comparator: every datasheet bench at every condition on the schematic
# and on the extracted netlist, the independent checks; prints the datasheet table and writes the
# datasheet (Markdown and the curves' PNGs) into DOC (default: the run folder's doc/;
# DOC=comparator/doc updates the committed datasheet).
DOC ?=
characterise datasheet sim:
	$(PY) -m ufcimlatch characterise --kit $(KIT) --out $(OUT)/characterise/$(KIT) $(if $(DOC),--doc $(DOC))

# Everything a block passes: benches, layout, DRC, LVS, extraction, extracted re-run, LEF, area.
signoff:
	$(PY) -m ufcimlatch signoff --kit $(KIT) --out $(OUT)/signoff/$(KIT)

layout drc lvs pex lef:
	$(PY) -m ufcimlatch step $@ --kit $(KIT) --out $(OUT)/steps/$(KIT)

netlist:
	$(PY) -m ufcimlatch step netlist --kit $(KIT) --out $(OUT)/steps/$(KIT)

# Tests: the sign-off runs inside them, into $(OUT)/signoff (UFCIMLATCH_BUILD, read by
# tests/conftest.py); the JUnit report goes to $(OUT)/test-report.xml; the unmet list reads
# that same folder and is printed whatever the tests' outcome. Pytest's exit 1 (some tests failed)
# is decided by the unmet list: it fails CI for every failed test that is not a listed miss
# (records/misses.yaml) failing for its listed reason; any other pytest exit fails.
test:
	mkdir -p $(OUT)
	UFCIMLATCH_BUILD=$(abspath $(OUT)) $(PY) -m pytest -q -p no:cacheprovider \
	  --junitxml=$(abspath $(OUT))/test-report.xml tests; \
	  t=$$?; $(PY) -m ufcimlatch unmet --build $(abspath $(OUT)); u=$$?; \
	  echo "make test: pytest exit $$t, unmet list exit $$u"; \
	  if [ $$t -ne 0 ] && [ $$t -ne 1 ]; then exit 1; fi; \
	  if [ $$u -ne 0 ]; then exit 1; fi

unmet:
	$(PY) -m ufcimlatch unmet --build $(abspath $(OUT))

clean:
	rm -rf $(OUT)
