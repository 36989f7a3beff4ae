.param ${name}=${value}
