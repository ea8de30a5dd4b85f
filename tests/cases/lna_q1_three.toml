# Test case: the committed design point with three Q1 instances
[q1]
instances = 3
