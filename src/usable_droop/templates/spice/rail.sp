V${rail} ${node} 0 ${value}
