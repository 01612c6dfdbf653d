Made-up records in the formats of doc/records/, for the tests of doc/datasheet.py. No value here was simulated.
