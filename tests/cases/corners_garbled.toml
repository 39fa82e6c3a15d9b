# Not TOML: an unterminated table header and string.
[[corner]
name = "tt_025C_1v20
