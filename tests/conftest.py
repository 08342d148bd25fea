def pytest_terminal_summary(terminalreporter):
    # Lines a test records as "note" are printed even under -q, so a listed miss or an
    # over-limit cell is seen on every run.
    notes = [value for outcome in ("passed", "failed", "xfailed", "xpassed")
             for report in terminalreporter.stats.get(outcome, [])
             for key, value in getattr(report, "user_properties", []) if key == "note"]
    if notes:
        terminalreporter.section("notes")
        for note in notes:
            terminalreporter.write_line(note)
