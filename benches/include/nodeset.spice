* FERIT transient starting state
