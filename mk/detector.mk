# SAMPLER, PUMP AND FILTER MEASUREMENTS
.PHONY: test-detector

test: test-detector

test-detector:
	./tests/test_detector_measure.sh
