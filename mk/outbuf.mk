# OUTPUT BUFFER MEASUREMENTS
.PHONY: test-outbuf

test: test-outbuf

test-outbuf:
	./tests/test_outbuf_iq_measure.sh
	./tests/test_output_edges_measure.sh
