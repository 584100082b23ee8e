# GATE OXIDE
.PHONY: test-oxide

test: test-oxide

test-oxide:
	./tests/test_oxide_measure.sh
