* stored state: a guess for the DC solution, read from the loading transient
.nodeset {{guesses}}
