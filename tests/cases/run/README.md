Made-up sign-off values for the tests of doc/datasheet.py. No value here was simulated.
