# template.toml without its [nwell] table
[site]
[tracks]
[rails]
[psd]
[contacts]
[pins]
[edges]
[taps]
