* written by tests/cases/make_comparator.py
.end
