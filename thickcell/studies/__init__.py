"""Reports over built cells and variants."""
