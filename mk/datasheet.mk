.PHONY: power-blocks

# supply current of each block while converting, at tt, for the datasheet; too long for CI
power-blocks: setup cosim layout
	signoff sim benches/datasheet.toml power_blocks --corner tt --out build/datasheet
