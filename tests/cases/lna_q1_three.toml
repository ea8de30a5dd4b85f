# Three Q1 and two Q2 instances, the rest as in design/lna.toml
[q1]
instances = 3

[q2]
instances = 2
