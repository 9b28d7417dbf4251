"""rfwake: measurement code of the RF-powered wake-up front end (product code, tested in tests/)."""
