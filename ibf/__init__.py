# illbeatfilter design and measurement code
