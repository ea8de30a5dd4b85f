# One QA instance where design/lna.toml asks for more, the rest as in design/lna.toml
[qa]
instances = 1
