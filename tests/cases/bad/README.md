Broken copies of the cases in run/ and records/, each with one fault for the readers of doc/datasheet.py to report.
