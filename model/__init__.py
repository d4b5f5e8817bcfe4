"""Behavioural model of skiaz: residual offset, noise and aliasing from block-bench parameters."""


class ModelError(ValueError):
    """A block-bench output or parameter that the model cannot trust."""
