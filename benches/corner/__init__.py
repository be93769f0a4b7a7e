"""The corner scripts (lane, blocks, cal): one package, one runner."""
