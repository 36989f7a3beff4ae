alterparam ${name}=${value}
