.options sparse bypass=1 trtol=7
