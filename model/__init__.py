"""The statistical-eye model of the read lane (model figures: estimates). See model/README.md."""
