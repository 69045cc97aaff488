# written by tests/cases/timing/record.py from the least WL pulse's bisection at tt
data = 1
under_ps = 85.547
over_ps = 86.914
