# Production trim of the antq filter, with its testers
