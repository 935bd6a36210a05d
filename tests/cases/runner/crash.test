# A suite that stops before its summary (input of tests/runner.test).
error "this suite stops before its summary"
