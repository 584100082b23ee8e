# GATE OXIDE
.PHONY: oxide test-oxide

test: test-oxide

test-oxide:
	./tests/test_oxide_measure.sh

oxide: all
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) -j 1 --out build/signoff/sim.$@.$(CORNER)
