"""Documents generated from signoff runs."""
