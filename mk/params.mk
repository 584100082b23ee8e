# BLOCK MEASUREMENTS FOR THE LOOP MODEL
.PHONY: test-params

test: test-params

test-params:
	python3 -m unittest discover -s tests/params -p 'test_*.py'
