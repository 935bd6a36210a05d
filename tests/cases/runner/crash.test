error "this suite stops before its summary"
