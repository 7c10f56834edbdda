.include /tmp/sax/
