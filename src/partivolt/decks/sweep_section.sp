R{{i}} {{a}} {{b}} {{r}} tc1={{tc1}} tc2={{tc2}}
C{{i}} {{b}} 0 {{c}}
