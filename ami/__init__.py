"""ara-lock's IBIS-AMI model: the library's source, its corner tables and the Python entry."""
