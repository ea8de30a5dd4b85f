# Three Q1 instances, the rest as in design/lna.toml
[q1]
instances = 3
