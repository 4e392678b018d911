# The stock script saves its images after this hook, and nothing reads them.
exit
